Solver stalls where a slow, high-gain trip fires the ph1 chain
==============================================================

**Seen in** every bench of the whole top and at every corner. ngspice stopped with "timestep too
small" (step 1.25e-21 s) 2 to 5 ns after an edge of clk16. With gear, reltol 2e-3, abstol 1e-10,
vntol 1e-5 and trtol 7 the whole bench stopped at 0.378 us at typ and at 0.348 us at slow_cold. The
power stage alone stopped at 0.442 us at slow_cold, and phase_gen with the comparator alone at
3.126 us at typ (hand-made copies of signoff's run folders, outside the repository).

**Cause.** At every stop the fastest node was the output of one of phase_gen's two trip inverters
(dlys in the dead-time path, timern in the comparator-clock path), after the steps had grown from
about 60 ps to 0.4 ns along the slow RC ramp. Both were long starved inverters (L = 2 um), whose
output stays flat until mid-rail, so the trip, the phase gates, the row lines and the unit drivers
switch inside one long step. There a node of a few femtofarads loads its 100 uS driver with only a
few microsiemens, so each stage of the linearised chain has a gain of 20 or more. The kit's OSDI
models (PSP103, r3_cmc) take the resulting iterate as it comes, without the limiting of ngspice's
own MOS models. Most such tries recover, but one in which an exponential overflows leaves NaN
everywhere, and ngspice retries with shorter steps from that iterate and not from the accepted
point, until the step is too small. A regulation copy at typ stopped at 0.7215 us, 2.8 ns after
clk16 fell, with NaN on every PSP device. A probe build of the kit's PSP103 (since removed) showed
that the failed try, 0.35 ns from halfway up the ph2 edge, put 26.5 V on the gate of S4 in unit 0
and then 1.4e38 V in the replica counter's flip-flops. Of 87 tries in that run with an iterate
beyond 3 V, all but the last recovered.

**Fix in the circuit.** Both trips became short-channel inverters (L = 0.13 um, 0.5 and 0.3 um
wide), the two inverters that only restored the edge after the dead-time trip were removed, and the
resistors grew to 250 and 800 um to keep the timing. phase_gen with the comparator then ran 10 us,
and the power stage 3 us with reltol 1e-3 and trtol 7, at all three corners. The comparator-clock
trip is now one device a half at L = 1 um (failure note "Efficiency at fast_hot below 52 %").

**Fix in the settings.** Every bench of the whole top limits its time step in the fourth field of
its ``.tran``, with xtrtol 7, gear and KLU. With 0.25 ns the whole deck at typ and activity 0 ran
past both of its stops to the 8 us asked for (44,985 points, 2,909 s). On the first cut the limit
cost about 1.7 times the iterations of the same settings without it.

Attempts, on the whole bench at typ unless named. Gear stayed, and trtol 1 stayed until the step
limit let xtrtol 7 run.

1. After the circuit fix trtol 7 stopped at 1.56 us, and trtol 1 ran 3 us at about twice the points.
2. chgtol 1e-16 with trtol 7 stopped at 0.94 us at slow_cold.
3. 40 and 30 fF on the comparator-clock and dead-time trip outputs, trtol 7: stopped at 0.66 us.
4. trtol 3 on regulation copies: gear stopped at 0.645 us at fast_hot, trap 0.440 us at slow_cold.
5. One gate stage for S3 and S4 in sc_driver: regulation at typ stopped at 4.19 us at 0.40 V and
   4.86 us at 0.45 V, where the committed driver ran to the end.
6. A 0.5 ns limit at activity 0 stopped at 4.735 us, with steps of 0.31 ns there.
7. Trap with the 0.25 ns limit stopped startup at slow_cold at 2.941 us, where gear ran past.

**What is still open.** A cure lies in the simulator (restart a failed step from the last accepted
solution, or limit the iterates inside the compiled models), and neither can be set from a deck.
Some stops start in the comparator's set-reset latch (regulation at slow_cold and 0.50 V, 0.927 us),
yet the comparator alone ran 320 decisions near balance at all three corners without a stop. What
sets these stops off in the top is not narrowed down.

**Stops at 0.25 ns.** Each of these decks ran to its end with a 0.2 ns limit:

- The whole bench at fast_hot and activity 1, in the CI run of "Count the decap's stored energy in
  the regulation bench's efficiency, ..." (``bash .ci/run`` on a fresh clone), at 18.1273 us, 2.1 ns
  after a rising edge of clk16. The same circuit had run to its end in the CI run of "Use gear after
  trap stopped the startup bench at slow_cold, ...".
- ``signoff sim sweeps/crossed.toml power_stage --corner ss_cold_high``, on the trip of two long
  devices in series a half, at 1.8155 us, 2.9 ns after a rising edge of clk16.
- ``signoff sim signoff/wurmep.toml regulation --corner fast_hot --samples 0 --at vset=0.40`` on the
  commit "Cut the no-load overhead at its fixed vin-side draws, ...", at 3.87726 us, 2.3 ns after a
  rising edge of clk16.

In the CI run of the commit "Give the overhead fix its failure note, review row and figures; ..."
(``bash .ci/run`` on a fresh clone, gear, 0.25 ns limit), both whole runs at fast_hot stopped with
"Timestep too small". Activity 0 stopped at 15.2521 us, about 2.1 ns after a rising edge of clk16,
and activity 1 at 8.0447 us, about 13.5 ns after a falling edge. Every bench of the whole top
(load_step, overhead, regulation, startup, whole) now takes a 0.2 ns maximum step, because each of
the three decks that had stopped at 0.25 ns earlier ran to its end at 0.2 ns. That costs 10 to 13 %
more iterations than 0.25 ns on 2 us slices. A run that still stops at 0.2 ns will be recorded here
and its bench will take 0.15 ns, and no circuit value is changed to move a trajectory.

In the CI run of the commit "Resize the comparator for offset, ..." (``bash .ci/run`` on a fresh
clone, 0.2 ns) all six whole runs, load_step, startup and overhead went to their ends.

**A stop at 0.2 ns.** With the loop law of the commit "Change the loop law so that the tile's
forced cycle settles, ...", the regulation bench at typ stopped in mismatch sample 1 at 0.40 V
(3.06264 us) and at 0.45 V (4.06264 us), each 0.14 ns into a rising edge of clk16 (``signoff sim
signoff/wurmep.toml regulation --corner typ --samples 3 --at vset=0.40,0.45,0.50`` on a copy of the
tree, 0.2 ns). Copies of both run folders with a 0.15 ns limit ran to their ends in 264 and 527 s
(+1.43 and +1.48 mV), so the regulation bench takes 0.15 ns. The other 25 runs of that set had gone
through at 0.2 ns.

**A stop at 0.15 ns.** With the regulation bench waiting 1.6 us instead of 0.6 us after each ramp
below 0.50 V (the commit "Wait 1.6 us after each regulation ramp below 0.50 V, ..."), the CI run
(``bash .ci/run`` on a fresh clone) stopped the run at slow_cold, 0.45 V and sample 3 at 6.37904 us,
4.0 ns after a rising edge of clk16, and the other 26 regulation runs went to their ends (CI ended
SIGNOFF FAIL after 3,833 s). That commit was taken back, and the bench with the 0.6 us wait had run
all 27 runs to their ends at 0.15 ns in the CI run before. No run was tried at 0.1 ns.
