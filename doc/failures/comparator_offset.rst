Comparator offset with mismatch beyond the mean-Vdd budget
==========================================================

**Seen in** the sense path's offset bench (``benches/comparator_offset.sp``: the DAC at code 10 and
the comparator, vdd ramped by 1 mV a comparator cycle across the setpoint and back), run on the
comparator of the commit "Give the overhead note the decap's share of the 0.50 V figure" with
``signoff sim signoff/wurmep.toml comparator_offset --corner fast_hot --samples 16``. The trip point
spread with a sigma of 5.55 mV, from -13.0 to +8.5 mV. "wurmep architecture" (section "Budgets")
gives the comparator 6 mV at 3 sigma, and the regulation loop sits where the comparator trips, so a
sample like the worst one takes the mean vdd to the edge of the 15 mV band once the loop's own error
is added. The three fixed seeds of the regulation rows (+1.95, +1.66 and +5.43 mV at fast_hot and
0.45 V on the same circuit) did not show it.

**Cause.** The same 16 seeds with the mismatch left on one group of devices at a time (copies of the
repository outside it, ``mm_ok=0`` on the others) gave these sigmas: latch NMOS 4.1 mV, the reset
devices of pp and pm 3.5 mV, latch PMOS 2.6 mV, output inverters 1.0 mV, input pair 0.84 mV, reset
devices of outp and outm 0.48 mV, track switches 0.34 mV. The input pair, at 16 um^2, was never the
problem. The tail switch (0.6/0.13 um) let the pair run in strong inversion with little gain before
the latch, so the latch's 0.25 um^2 devices and the minimum-size reset devices (28 mV of threshold
sigma) came through nearly whole. A 20 mV shift on one gate at a time gives the trip's sensitivity.
On the comparator as it is now (fast_hot, nominal, copies outside the repository) it is 1.0 for the
input pair, 0.15 and 0.125 for the latch NMOS and PMOS, 0.075 for the reset of pp and 0.125 for the
reset of outp, each within about 0.025 from the bench's 1 mV steps.

**Fix.** The tail is a weak device (0.3/0.5 um), so the pair's source falls until the pair runs near
weak inversion and its gain divides the latch's offset. The latch devices are 1/0.5 um, the four
reset devices 0.3/1 um, and pp and pm are released from clkn, one gate before the tail turns on. The
input pair went down to 5.6/1.4 um (7.8 um^2), which saves about 1 uW at fast_hot.

Attempts, 16 samples at fast_hot unless named:

1. Reset of pp and pm on clkn alone: 5.58 mV, no change.
2. Weak tail 0.3/0.5 um: 2.80 mV, and the decision took at most 8.7 ns at slow_cold (nominal)
   against 5.2 ns before. A tail of 0.15/0.5 um took 11.3 ns, and 0.15/1 um missed decisions.
3. Latch NMOS or PMOS at twice the area on top of 2: no visible change, because the reset devices
   then led.
4. Reset devices 0.3/0.5 um, then 0.3/1 um with larger output inverters: worst samples from -6 to
   -4.5 mV. The inverters showed no sensitivity and went back.
5. Latch PMOS at 1/1 um with reset devices of 0.15/0.5 um: worse, -10 mV in one sample. Dropped.
6. The form above: 1.99 mV, from -3.0 to +3.5 mV.

**Shown by** ``make offset`` on this comparator (16 samples at each corner, DAC error included):
sigma 1.27, 1.14 and 1.99 mV and a worst sample of -3.0, -3.0 and +3.5 mV at typ, slow_cold and
fast_hot. The comparator draws 2.43 to 2.49, 1.47 to 1.49 and 3.91 to 3.97 uW there (4.32 uW at
fast_hot before, nominal). The regulation bench at fast_hot and 0.45 V (``signoff sim
signoff/wurmep.toml regulation --corner fast_hot --samples 3 --at vset=0.45``) gave mean errors of
+3.46, -0.95 and +4.29 mV in its three samples, against +1.95, +1.66 and +5.43 mV before. In
nominal copies of the offset bench that also wrote the comparator's nodes, the decision (clk_cmp
rising to the output inverter falling) took at most 7.95, 5.31 and 4.84 ns at slow_cold, typ and
fast_hot, against 5.23 ns at slow_cold before.

**Later.** At slow_cold and 0.40 V the regulation bench's ripple at 200 uA came out at 22.6 mV
(nominal), against 11.2 mV for a copy of the same deck with the comparator before. That window
still held the recovery from the load ramp, and the comparator has no memory that mattered there
(failure note "The 200 uA window at 0.40 V and slow_cold held the ramp's recovery").
