The 200 uA window at 0.40 V and slow_cold held the ramp's recovery
===================================================================

**Seen in** the regulation bench at slow_cold and 0.40 V (schematic, nominal, ``signoff sim
signoff/wurmep.toml regulation --corner slow_cold --samples 0 --at vset=0.40``) after the comparator
was resized for offset, with the loop law before the commit "Change the loop law so that the tile's
forced cycle settles, ...": ripple_mv = 22.6 mV, against 11.2 mV for a copy of the same deck with
the comparator before. The window held a run of eleven equal decisions where the comparator before
gave at most eight.

**Cause.** The comparator has no memory that matters here. Copies of signoff's run folder that also
saved vset, up, clk_cmp, clk16, the held gates and the group enables showed that every decision
from 1.9 to 6.4 us (72 of them) followed the sign of the held gate difference, with both
comparators. For the resized one the smallest margin was 0.02 mV, vset stayed within 0.13 mV over
the same time, and its mean after an "above" and after a "below" decision differed by 0.014 mV.
A memory variant of the offset bench (code 0, eight cycles at 15 mV above or below vset, then one
probe, probes in 0.25 mV steps) gave the same trip
after either sign, between -0.25 and 0 mV, with the held difference within 0.013 mV. The comparator
before moved its trip by one probe step with the sign, through a 0.08 mV shift of vset. With vset
from an ideal source in the same test bench, both comparators held the same difference after either
sign within 6 uV.

The window is the problem. The load ramps from 20 to 200 uA between 1.8 and 2.8 us, and the window
opened at 3.4 us. The half-unit step of that law moved N_int by 8 units a microsecond, which lags the ramp at
slow_cold, so the loop took 26 decisions of "below" in a row, vdd sagged to -33.4 mV and crossed
back only at 3.61 us. The window then opened on vdd at -16.2 mV, and the overshoot that followed
gave the eleven "above" decisions. With the comparator before, the run was 24 decisions long, the sag
-26.9 mV and the crossing at 3.49 us, so less of it came into the window. Once the recovery was over
both comparators gave the same limit cycle at 200 uA (8, 9 and 11 units, runs of one or two):

=========================================  ===============  ===============
Run (slow_cold, 0.40 V, nominal)           resized, mV      before, mV
=========================================  ===============  ===============
bench as it was (window 3.4 to 4.4 us)     22.61            11.20
window 4.4 to 5.4 us                       7.40             7.49
window 5.4 to 6.4 us                       7.33             7.47
ramp and window one cycle later            9.60             7.33
ramp and window two cycles later           22.61            11.20
=========================================  ===============  ===============

The figure also flips with the setpoint. With vref at 0.641 V (vset 0.625 mV higher) the comparator
before read 21.50 mV, and the resized one read 11.54 mV with vref at 0.639 V.

Which branch a run takes is set before the ramp. At 20 uA both runs made the same decisions, but
at 1.86 us the comparator before enabled 3 units where the resized one enabled 2, so N_int sat a
quarter unit higher and the catch-up ran one decision ahead. We think that quarter comes from the
start, because the first track pulled vset down by 14.0 mV with the comparator before and by 4.7 mV
with the resized one, and the first decisions differed. That origin was not isolated.

**Fix, tried and taken back.** A bench that waits 1.6 us after each ramp below 0.50 V (0.6 us
now), so that the 200 uA window at 0.40 V runs from 4.4 to 5.4 us, makes the runs at 0.40 and
0.45 V 1 and 2 us longer (5.4 and 10.0 us), and its two-plateau run must end 1 ns after its last
window, or the find of vdd at the window's end falls just outside the transient. In a copy of the
bench with the wait, on the loop law before, the slow_cold runs gave with the resized comparator
and the one before:

=====================  ===============  ===============
Figure                 resized          before
=====================  ===============  ===============
0.40 V ripple_mv       7.40             7.49
0.40 V vdd_error_mv    -1.97            -2.50
0.40 V efficiency_pct  63.07            63.03
0.45 V ripple_mv       4.34             4.33
0.45 V vdd_error_mv    -1.74            -1.74
0.45 V efficiency_pct  67.09            67.26
=====================  ===============  ===============

The loop law that takes the half-unit step after six equal +1 decisions catches the ramp sooner,
but its windows still hold part of the recovery. In the CI run of the commit "Give the crossed
corners on the resized comparator, ..." the three slow_cold samples at 0.40 V read 16.3, 11.0 and
22.1 mV of ripple, where sample 3 had read 6.4 mV with a 0.2 ns step on the same circuit. With the
1.6 us wait the same three samples read 7.46, 7.50 and 7.42 mV, and the typ samples 9.83, 9.96 and
10.00 mV (``signoff sim signoff/wurmep.toml regulation --corner C --samples 3 --at vset=0.40`` on a
copy of the tree). The wait was committed, but in its CI run the slow_cold run at 0.45 V and sample
3 stopped with "Timestep too small" (failure note "Solver stalls where a slow, high-gain trip fires
the ph1 chain"), so it was taken back, and the ripple and mean-Vdd rows are judged on the bench
with the 0.6 us wait. Their figures at slow_cold and 0.40 V are upper bounds of the settled ones.
