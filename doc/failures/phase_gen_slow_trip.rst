Solver stalls where a slow, high-gain trip fires the ph1 chain
==============================================================

**Seen in** every bench of the whole top, at every corner: ngspice stopped with "timestep too
small" (step 1.25e-21 s) 2 to 5 ns after an edge of clk16. With gear, reltol 2e-3, abstol 1e-10,
vntol 1e-5 and trtol 7 the whole bench stopped at 0.378 us at typ and at 0.348 us at slow_cold, and
with trap at 0.816 us at slow_cold. The power stage alone (fixed enables, no controller, no XSPICE
device) stopped at 0.442 us at slow_cold, and phase_gen with the comparator alone at 3.126 us at
typ. Some messages named node vin, the others gave no cause. These runs were hand-made copies of the
signoff run folders with the settings changed, kept outside the repository.

**What the waveforms show.** At every stop the node moving fastest at the last accepted point was
the output of one of the two trip inverters in phase_gen (dlys in the dead-time path, timern in the
comparator-clock path), and the time steps had doubled from about 60 ps to 0.4 ns along the slow RC
ramp before it. Both trips were long starved inverters (L = 2 um). With that much gain the output
stays flat, or is even pulled 0.1 to 0.4 V below ground through the devices' gate capacitance,
until the ramp reaches mid-rail. Then the trip, the inverters after it, the ph1 or ph2 gates, the
row lines and the unit drivers all switch inside the next step, which is twice as long again.

**Why a run cannot recover.** Newton fails on such a step, and ngspice retries with a step eight
times shorter. The retry starts from the last failed iterate, not from the accepted point, and the
kit's OSDI devices (PSP103, r3_cmc) evaluate wherever that iterate left the nodes, with no limiting
of their own. Once one attempt has diverged, every shorter one diverges too, down to the minimum
step. The evidence for this reading:

- 100 Newton iterations a step (itl4) stopped at exactly the same instant as 10.
- 2 pF directly on vin, or KLU in place of the default solver, stopped at exactly the same instant.
- Every MOS device of the stopped power stage, evaluated alone at the voltages of the last accepted
  point and 1 uV either side on each terminal, gave smooth drain currents (the largest second
  difference was 0.3 % of the first), so no model jumps there.
- The same power stage with a 0.2 ns step limit ran through 3 us at typ.

**Fix in the circuit.** Both trips are now short-channel inverters (L = 0.13 um, 0.5 and 0.3 um
wide, trip near mid-rail as before), whose output starts to move well before mid-rail, and the two
inverters that only restored the edge after the dead-time trip are gone, so two fewer gain stages
switch inside the step. The resistors were lengthened to 250 and 800 um to keep the timing. The
crowbar current of a short inverter on a 1 ns ramp costs about 0.3 uW. With this, phase_gen with the
comparator ran 10 us at all three corners, and the power stage 3 us at all three corners with
reltol 1e-3 and trtol 7, where each had stopped before.

**What is still open.** With trtol 7 the whole bench still stopped (1.56 us at typ, 1.38 us at
slow_cold, 0.377 us at fast_hot, each again at the dead-time trip), and a smaller chgtol (1e-16)
did not help (0.94 us at slow_cold). The benches therefore keep trtol at 1, which ngspice chooses
itself for a deck with XSPICE devices. With trtol 1 and the other settings above the whole bench
ran 3 us at typ and at slow_cold. That costs about twice the time points of trtol 7, which is most
of the speed that the other settings gained ("Run time of the transistor benches").

The whole bench at typ with activity 0 then stopped the same way at 7.673 us, 48 ns after a rising
clk16 edge, in a run of signoff's configuration with the run limits raised (as ``make long-config``
writes it). That is about 3 ns after clk_cmp rises, so the comparator's regeneration and output
latch, another slow high-gain trip, are the next suspect. This note stays open until every bench of
the whole top runs through with the benches' settings.
