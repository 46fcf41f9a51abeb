Efficiency at fast_hot below 52 %
=================================

**Seen in** the regulation bench at fast_hot and 0.45 V, run outside CI. With the bench's present
measure (failure note "The regulation bench's efficiency left out the decap"), copies of the
signoff runs cut at the end of the 150 uA plateau gave 51.53 % nominal and 50.27, 50.54 and 51.10 %
in the three mismatch samples, where the specification asks for 52 %. The same measure gave 60.21 to
61.85 % at typ and 67.34 to 67.58 % at slow_cold.

**What is known.** A lossless 2:1 array would draw Vin I / 2 = 99 uW at 1.32 V. A copy of the
nominal run with each block's vin split out through its own 0 V source (run outside the repository,
cut at the end of the 150 uA plateau) gives, at fast_hot and then at typ, in uW:

.. list-table:: power from vin and vref at 0.45 V and 150 uA, nominal, schematic
   :header-rows: 1

   * - Block
     - typ
     - fast_hot
     - plan's budget at fast_hot
   * - sc_array
     - 89.72
     - 100.17
     - 99.0 (lossless)
   * - phase_gen
     - 9.07
     - 14.95
     - 9.6 with the drivers and lines
   * - sc_driver, six instances
     - 5.63
     - 5.98
     -
   * - clock input buffer
     - 0.72
     - 1.29
     -
   * - comparator
     - 2.87
     - 4.61
     - 2.7 with the ladder
   * - ladder (vref)
     - 0.64
     - 0.71
     -
   * - level shifters
     - 0.33
     - 1.64
     - 9.0 with the counter and ring
   * - total
     - 108.98
     - 129.37
     - 121.3

The replica, its counter and the drivers' vdd pins draw from vdd, so they load the converter
rather than vin. The phase generator and its clock buffer take 16.2 uW at fast_hot against 9.8 at
typ, more than the square of vin (1.21 times) explains, and with the drivers they are 12.6 uW over
the 9.6 uW that the plan gave them. The comparator and ladder take 5.3 uW against 2.7.

**Where the phase generator's power goes.** A development copy of ``benches/power_stage.sp``
(phase_gen, the six group drivers and the array, 13 units at 150 uA, 20 fF for the comparator's
clock input) had the vin pins of phase_gen's devices split into eight groups through 0 V sources.
It ran 1.25 us with the kit's corner models and the benches' integration settings, and the power
is the mean over the last 16 clk16 cycles (schematic). vdd was left where 13 units hold 150 uA
(0.46, 0.52 and 0.59 V at slow_cold, typ and fast_hot), which moves only the drivers and the array.
With 13 units always on, the group gates draw more here than in the regulation bench, which needs
fewer units at fast_hot, so the sum (19.1 uW) is above the 14.95 uW of the regulation copy.

.. list-table:: phase_gen power from vin in the power-stage copy, uW, schematic
   :header-rows: 1

   * - Devices
     - slow_cold
     - typ
     - fast_hot
     - fast_hot, fixed
   * - clock inverter into both rppd delays (xia)
     - 1.99
     - 2.45
     - 3.04
     - 3.06
   * - dead-time trip (xmdp, xmdn)
     - 0.21
     - 0.38
     - 1.10
     - 1.10
   * - ph1n, ph2 and ph2n gates
     - 1.21
     - 1.54
     - 2.19
     - 2.17
   * - latch opening gates (xopen, xopenb)
     - 0.75
     - 1.05
     - 1.54
     - 1.56
   * - six enable latches
     - 0.00
     - 0.00
     - 0.01
     - 0.01
   * - twelve group gates and their lines
     - 3.67
     - 4.95
     - 6.86
     - 6.87
   * - comparator-clock trip (xmt)
     - 0.11
     - 0.74
     - 3.57
     - 0.67
   * - clk_cmp inverter (xmcp, xmcn)
     - 0.36
     - 0.50
     - 0.84
     - 0.92
   * - phase_gen
     - 8.28
     - 11.60
     - 19.14
     - 16.36

The comparator-clock trip was the one item far above its share. The timer is a 417 kOhm rppd into
its own end capacitance, so the trip inverter watches a ramp of about 18 ns a time constant and
spends some 20 ns of every cycle in the band where both of its devices conduct. At 1.32 V and 85 C
the short inverter (0.5/0.13 and 0.3/0.13 um) drew 3.6 uW there, against 0.1 uW at slow_cold, where
the band between the two thresholds is narrow. The dead-time trip sees a 2 ns ramp and draws 1.1
uW. The rest follows the switched capacitance: the group lines, the enable latches' opening
signals and the ends of the two resistors, each of which the inverter xia charges fully every
cycle (about 109 fF at fast_hot).

**A fix that was tried.** The timer's trip was first rebuilt with each half as two minimum-width
devices of L = 0.5 um in series (PMOS 0.3 um, NMOS 0.15 um), which cut its draw at fast_hot from
3.57 to 0.67 uW, with the timer resistor at 780 um (407 kOhm) instead of 800 um. Longer devices move
the trip down at slow_cold, because the NMOS threshold falls with channel length. The same copy gave
11.21 uW in all at typ (0.39 uW less) and 8.30 uW at slow_cold (no change). The output of that trip
fell over 4.2, 4.0 and 4.8 ns (90 to 10 %) at slow_cold, typ and fast_hot, where the short inverter
took 3.4, 2.9 and 3.8 ns, so it is the lower gain of the two on the same ramp and not the slow,
high-gain trip of the failure note "Solver stalls where a slow, high-gain trip fires the ph1 chain".
The timing, driver timing, accuracy and regulation runs below were made with that stack.

The stack's two internal nodes float for half of every cycle with only their junctions on them. Runs
of the power stage and driver timing benches on it stopped with "Timestep too small" three times in
seventeen (fourteen at the crossed corners and three copies of one deck with the clock source's
resistance moved by 0.01 to 0.1 %), each 2.4 to 2.9 ns after a rising edge of clk16, and two of the
stops went away with a change of 0.1 % or less elsewhere. The same seventeen on the phase generator
before had no stop, which is suggestive but no proof. The trip was then made one device a half at
L = 1 um with the same widths, which has no internal node. In the same power-stage copy (runs
outside the repository) it draws 0.77 uW at fast_hot (0.10 uW more than the stack, 16.51 uW for
phase_gen in all), 0.33 uW at typ and 0.12 uW at slow_cold. Its output falls over 3.97, 4.08 and
5.12 ns, and clk_cmp rises 16.13, 13.18 and 11.38 ns after clk16 falls at slow_cold, typ and
fast_hot, with the dead times and phase widths unchanged to 0.03 ns, with phase_gen at its 121 PSP
devices. The power stage bench on it (``signoff sim sweeps/crossed.toml power_stage --corner
typ,slow_cold,fast_hot --samples 0``) gave 4.8756, 4.8422 and 4.9258 pC a cycle and a mean vdd of
0.52907, 0.46041 and 0.59559 V, and none of the three runs stopped. The regulation, driver timing
and accuracy runs below were not repeated on it.

Two other trips were tried in the same copy and dropped. Three minimum-length devices in series each
half (PMOS 0.3 or 0.15 um, NMOS 0.15 to 0.5 um) cut the crowbar about as much, but at slow_cold the
timer had to reach up to 0.65 V (0.60 V before) and clk_cmp came 19.0 to 20.7 ns after clk16 fell,
against 11.8 to 12.8 ns at fast_hot. A resistor short enough for 18 ns at slow_cold would by
estimate have put clk_cmp near 13 ns at typ. Two minimum-length devices in series in the dead-time
trip halved its draw, but its slower output added 0.3 uW in the gates after it and stretched the
dead time at slow_cold to 4.9 ns, which leaves ph1 26.3 ns wide.

The timing on the same copy, read at half of Vin on the lines of the 8-unit group (before the fix,
then after it):

.. list-table:: phase timing in the power-stage copy, ns, schematic
   :header-rows: 1

   * - Corner
     - dead time before ph1
     - dead time before ph2
     - ph1 width
     - ph2 width
     - clk_cmp after clk16 falls
   * - slow_cold
     - 3.56, 3.57
     - 3.78, 3.75 to 3.79
     - 27.61, 27.59
     - 27.55, 27.54
     - 17.48, 17.25
   * - typ
     - 2.58, 2.58
     - 2.69, 2.72
     - 28.60, 28.60
     - 28.56, 28.57
     - 14.61, 13.78
   * - fast_hot
     - 2.12, 2.13
     - 2.20, 2.20
     - 29.07, 29.11
     - 29.03, 29.05
     - 12.97, 11.73

At typ clk_cmp now rises 11.1 ns into the 28.6 ns of ph2, 0.8 ns earlier than before. In mid-ph2 vdd
moves by at most 0.15 mV a nanosecond at 150 uA (the load on the decap alone), so the earlier sample
moves the regulated level by a fraction of a millivolt.

``signoff sim signoff/wurmep.toml driver_timing`` (what ``make driver`` runs, here one corner at a
time, schematic, gear) gave at slow_cold no ph2 of the swept group shorter than the always-enabled
group's by more than 0.0003 ns, ph1 at most 0.121 ns short and enable edges up to 3.55 ns after
clk16 taken in their own cycle (42,233 points, 127,897 iterations, 254 s). At fast_hot it gave
1.2e-5 ns, 0.020 ns and 2.05 ns (43,189 points, 133,651 iterations, 550 s). ``make accuracy
CORNERS=fast_hot`` passed, with the array's charge per cycle 0.104 % below the reference (4.91994
against 4.92508 pC) and mean vdd 0.009 mV below it (reference 58,253 points, 233,224 iterations,
1,435 s; benches' settings 23,764 points, 77,327 iterations, 435 s).

**Result.** ``signoff sim build/uncapped.toml regulation --corner fast_hot --samples 0 --at
vset=0.45`` (after ``make build/uncapped.toml``, nominal, schematic, 1,344 s on a shared machine
with a load average of about five) gave 52.59 % at 150 uA, with 126.7 uW in, 66.6 uW out (the
decap's term included), vdd_error_mv -0.77 mV (the 150 uA plateau), ripple_mv 9.05 and
limit_cycle_mv 5.03. That is 2.7 uW less input power than the 129.4 uW of the cut copy above, close
to the 2.9 uW that the power-stage copy showed. The nominal run with the stack met 52 %, but the
worst mismatch sample (50.27 %) needed about 4.4 uW. The same command with ``--samples 3`` (1,616 to
1,656 s a run, three side by side) gave 52.67, 50.40 and 52.52 % in samples 1, 2 and 3, so the row
still misses in sample 2 and stays in ``signoff/pending``. Sample 2 regulated 5.6 mV low (0.4444 V,
which costs about 0.7 points at a fixed load current), and vdd fell by 2.0 mV over the 1 us span, so
the decap's term took 0.9 uW off the output (51.09 % without it). Samples 1 and 3 sat 9.1 and 9.3 mV
high. The samples' mean errors differ from those of the earlier runs (+1.58, +1.42 and +5.90 mV at
0.45 V), so with two more devices in the circuit (the stack) the samples most likely drew other
mismatch; this was not traced. A span of 1 us holds only a few turns of the limit cycle (about 5 mV
peak to peak), so where each end of the span falls in it moves the figure by up to about a point
either way, and a longer span is worth having before the row is judged. The same command at typ
(``--corner typ``, 1,500 s) gave 60.56 % (60.54 % before; the 0.4 uW saved there is 0.2 points, less
than the spread that the short span leaves), vdd_error_mv -2.41 mV (the 200 uA plateau), ripple_mv
7.16 and limit_cycle_mv 3.40.

**Why it was not landed.** CI on the commit with the single-device trip (``bash .ci/run`` on a
fresh clone, stopped by hand once the row was lost) had the load_step bench at typ stop with
"Timestep too small" at 7.3777 us, 2.2 ns after a rising edge of clk16 where ph1 starts, with OSDI
warnings on both of phase_gen's resistors just before. That run had gone to its end on the phase
generator before in the two CI runs before it, and step_undershoot and step_recovery are rows that
are met, so CI would have failed on the simulator's stop. The overhead bench at typ in the same run
gave 10.66 uW (11.35 uW before). With the stops of the crossed corners above, four runs stopped
with the rebuilt trip in either form, against one in the last CI run and none in the same
seventeen runs on the phase generator before. We cannot tell from so few runs whether the trip makes
stops likelier or the circuit change only moved the runs onto other trajectories (failure note
"Solver stalls where a slow, high-gain trip fires the ph1 chain"), so the landed phase generator is
the one before the change, whose CI runs are known, and the efficiency row stays in
``signoff/pending`` with both sets of figures. The fix comes back once the simulator's stops are
dealt with.

**What is still open.** The next item is the comparator. A copy of the power-stage bench with the
comparator in place of the 20 fF (vset 0.45 V from a source, vdd near 0.59 V, so it decided the same
way in every cycle) had its vin pins split the same way at fast_hot, with the n-wells of the input
pair and the latch left on vin. The branch behind the tail switch drew 3.20 uW, the clock chain
0.35, the track gate 0.31, the output inverters 0.18 and the set-reset latch 0.01 uW. The branch's
draw is most likely the inverted channels of the 16 um^2 input pair, which are charged from vin at
every decision and dumped at reset. With the pair at half the area (W = 4 um) the same copy drew
1.93 uW there, 1.27 uW less, but the offset would rise by about 1.4 times, which only the mismatch
samples can judge. That change was not made.

**Landed.** The trip of one device a half at L = 1 um is now in phase_gen, with the clock input
buffer a _2 (failure note "No-load overhead above 12 uW at 0.50 V"). On that circuit the
regulation bench at fast_hot and 0.45 V (``signoff sim build/uncapped.toml regulation --corner
fast_hot --samples 0 --at vset=0.45``, schematic, 1,021 s beside eight other runs) gave 52.74 %, and
with ``--samples 3`` 51.93, 51.87 and 52.28 % in samples 1, 2 and 3, so the row still misses in two
samples. To see past the span's spread, copies of the nominal run with a 3 us span at 150 uA
(outside the repository) gave 51.91 % on this circuit and 50.75 % on the circuit before, with
130.1 against 133.1 uW in, the same load and vdd within 0.02 mV. The trip came back without the
stops being dealt with, because "wurmep architecture", section "Simulation", now takes a stop as
the simulator's failure on one trajectory, to be run again with a shorter step, and changes no
circuit value to move a trajectory. The comparator's input pair is the next item, as above.
