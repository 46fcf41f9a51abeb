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

**The state after a stop is NaN.** In a copy of the regulation bench at typ (150 uA from the
start, gear, reltol 2e-3, trtol 7), which stopped at 0.7215 us, 2.8 ns after clk16 fell, where the
dead-time trip fires the ph2 chain, ``show`` of every PSP device after the stop gave NaN for vgs
and vds on all of them, and ``show`` of every linear resistor NaN for its current. The same
command after a run that ends normally gives finite values. So a Newton iterate on the long step
overflowed an exponential inside a device evaluation; the NaN then fills the whole solution through
the linear solve, and since the retry starts from that iterate, no shorter step can converge. This
replaces the guess above that the retries merely diverge: they start from NaN. These were
hand-made copies of signoff's run folders, kept outside the repository.

**Where Newton diverges.** The stop leaves nothing finite to read, so the same deck was rerun with a
copy of the kit's PSP103 that prints every Newton iterate it is evaluated at with more than 3 V
across a terminal pair (a build script and a log reader that the repository held until the step limit
below was adopted; the copy computed what the kit's build computes; schematic, typ). It stopped at the same instant, 0.7215 us. A second copy that printed
every evaluation inside the last nanosecond gave the whole sequence:

- Along the dead-time ramp the truncation error let the steps double from 0.17 to 0.67 ns. From
  the point before the ph2 edge, tries of 1.04, 0.59 and 0.43 ns converged and were rejected for
  their truncation error, each starting from the solution of the try before it. A try of 0.37 ns
  was accepted, ending halfway up the edge (ph2_0 at 0.70 V, the gate of S4 in unit 0 at 0.66 V).
- The next try, 0.35 ns from that accepted solution, diverged in four iterations. In the
  second, the driver of unit 0 put 26.5 V on the gate of S4 and the switches of that unit 22 V on
  their nodes. In the third, vdd stood at about 1.4 V (the decap sits behind 0.2 Ohm), and in the
  fourth the internal nodes of the replica counter's flip-flops jumped to 2e5 V and then 1.4e38 V.
  From there every value was NaN, and the shorter retries (each of 100 iterations, down to
  1.25e-20 s) started from it.

So the divergence starts where a gate drives a node of a few femtofarads on a long step: on a step
of 0.35 ns such a node has a capacitive conductance of a few microsiemens against the 100 uS of its
driver, so each stage of the linearised chain has a gain of 20 or more, and a fraction of a volt at
the row line becomes tens of volts two stages on. The kit's OSDI models take such an iterate as it
is, where ngspice's own MOS models would limit the change of their terminal voltages in one
iteration, and a flip-flop evaluated at a wild supply then overflows.

The power stage is not the only way in. The regulation bench at slow_cold with the benches' own
settings (runs of signoff's configuration with the run limits raised) stopped at 0.927 us at 0.50
V and at 2.490 us at 0.45 V, both 52.4 ns into the clk16 cycle, where the comparator decides at
that corner, while the run at 0.40 V went through its 7.3 us. Through the probe model the stop at
0.50 V began in the comparator's set-reset latch (the gate of xmrn1) and ran out to 3.4e15 V in the
cross-coupled level shifters on vin, so there the cascade went from one regenerative stage into
others on the same supply. With a 0.25 ns step limit both decks ran 3 us, past their stops, with
40 and 60 tries beyond 3 V and none beyond 12 V.

Such divergences are common and usually harmless. In the 0.72 us of the trtol 7 regulation copy
above, 87 tries had an
iterate beyond 3 V. 63 began in the comparator, 44 of them in its clock chain (clk, clkn, clkd and
track, nodes of 1 to 2 fF) as clk_cmp rose or fell and the rest in its latch and output gates while
it decided. 16 began in phase_gen's gates, 3 in the array and the rest in the shifters, counter and
drivers. All but the last recovered, some from 270 V. A run stops only when a try
diverges far enough for an exponential to overflow. Neither 40 fF on the comparator-clock trip
output and 30 fF on the dead-time trip output (the whole bench at typ then stopped at 0.66 us with
trtol 7) nor a smaller chgtol with trtol 7 (1e-15 to 1e-17: 145, 61 and 51 such tries in 1.3 us,
at 17,706, 23,872 and 30,233 iterations, where the benches' settings take 23,727) removed them.
A try runs up to 100 iterations in this build, and itl4 = 4 and 6 gave the same 14,650 iterations
and the same stop as the default, so itl4 does not set that limit.

**Fix in the circuit.** Both trips are now short-channel inverters (L = 0.13 um, 0.5 and 0.3 um
wide, trip near mid-rail as before), whose output starts to move well before mid-rail, and the two
inverters that only restored the edge after the dead-time trip are gone, so two fewer gain stages
switch inside the step. The resistors were lengthened to 250 and 800 um to keep the timing. The
crowbar current of a short inverter on a 1 ns ramp costs about 0.3 uW. With this, phase_gen with the
comparator ran 10 us at all three corners, and the power stage 3 us at all three corners with
reltol 1e-3 and trtol 7, where each had stopped before.

**What is still open.** With trtol 7 the whole bench still stopped (1.56 us at typ, 1.38 us at
slow_cold, 0.377 us at fast_hot, each again at the dead-time trip; later runs of the same
circuit went through 4 us, "Run time of the transistor benches"), and a smaller chgtol (1e-16)
did not help (0.94 us at slow_cold). The benches therefore keep trtol at 1, which ngspice chooses
itself for a deck with XSPICE devices. With trtol 1 and the other settings above the whole bench
ran 3 us at typ and at slow_cold. That costs about twice the time points of trtol 7, which is most
of the speed that the other settings gained ("Run time of the transistor benches").

Copies of the regulation bench at 0.45 V show how thin the margin above trtol 1 is. With 150 uA from
the start, gear and trtol 3 ran through 1.3 us at typ, but trap with trtol 3 stopped at 0.440 us at
slow_cold, and trap with trtol 1 and reltol 5e-3 at 0.659 us at typ. With the bench's own loads,
gear and trtol 3 stopped at 0.645 us at fast_hot; the eight runs of the other pairs of corner and
setpoint (0.40, 0.45 and 0.50 V) were stopped by hand after five minutes, short of their 3 us, with
no stop until then. Two of these three stops, like the trtol 7 one above, lie where a dead-time trip
fires a phase chain. The one at fast_hot fell 20.4 ns into a clk16 cycle, in a run of 1 ns steps
with no unit enabled, so there an edge in the vdd domain (ring, counter or shifters) fired inside a
long step. Only the step controller keeps the steps short where a trip fires, so every setting that
lets the steps grow brings the stop back. A circuit cannot bound every Newton iterate: a node of a
few femtofarads that sees a milliampere of linearised current on a step of half a nanosecond moves
by over a hundred volts in one iteration. What would remove the failure lies in the simulator
(restart a failed step from the last accepted solution, or limit the iterates inside the compiled
device models), and neither can be set from a deck.

A variant of sc_driver with one gate stage for S3 and S4 instead of two (64 devices fewer) was
tried. With it, runs of signoff's configuration with the run limits raised stopped at 4.19 us
(regulation, typ, 0.40 V, where the dead-time trip fires), 4.86 us (regulation, typ, 0.45 V) and
8.05 and 12.55 us (whole, typ, activities 1 and 0), the last three 2.7 to 3.9 ns after clk_cmp
rises. The same two regulation decks with the committed driver ran to their ends (7.3 and 11.3 us).
One pair of runs each cannot tell the variant's effect from chance, and the variant was dropped.

The whole bench at typ with activity 0 on the committed circuit stopped the same way at 7.673 us,
48 ns after a rising clk16 edge, about 3 ns after clk_cmp rises, in a run of signoff's
configuration with the run limits raised (with a tool since removed). The comparator alone,
driven by a clock source, with its input ramped through +-2 mV around 0.45 V over 20 us and an
adc_bridge and a flip-flop on its output, ran through 320 decisions near balance at all three
corners with trtol 7, and with trtol 1, which ngspice sets once XSPICE devices are present, without
a stop. So its regeneration alone does not cause the stops that fall after clk_cmp in the top; what
it meets there (vdd on the decap, vset on the DAC, the long quiet steps of mid-ph2) is not narrowed
down.

A step limit does not cure it either. The same whole deck with a maximum step of 0.5 ns stopped
earlier, at 4.735 us, 47.7 ns into the clk16 cycle, where the comparator decides; the steps there
had grown only to 0.31 ns, set by the truncation error, so the limit did not act there. With a limit
of 0.25 ns the variant's regulation deck at 0.45 V ran past its stop at 4.86 us to the 5 us asked
for (1,551 s with three runs on the machine), and the committed whole deck with 0.25 ns ran past
both of its stops to the 8 us asked for (44,985 points, 2,909 s, most of it with the machine to
itself, about 1.7 times the cost a simulated microsecond without the limit). One run each is no
proof that 0.25 ns always holds, and a step limit only hides the failure. A regeneration whose
exponential grows from microvolts gives the truncation error nothing to see until the latch snaps
inside a step of a few hundred picoseconds, of the order of the latch's own time constant, where
Newton on the linearised latch can diverge; this reading fits the stops after clk_cmp but was not
proved. These were hand-made copies of signoff's run folders.

Read with the probe model (the tables in "Run time of the transistor benches"), a 0.25 ns limit
removed the tries that diverge in the array and drivers at typ and slow_cold, where the stops
start, for about 6 % more iterations on the whole bench at typ, while the comparator's clock chain
still diverged and recovered as before. At fast_hot 19 such tries remained in 3 us, all mild (up to
8.8 V) and recovered. A step limit keeps the long steps away from the power
stage's edges, but it does not remove the cause, which lies in how the simulator treats the kit's
compiled models: an iterate is taken as it comes, without the limiting of ngspice's own MOS models,
and a failed try is retried from where it diverged.

**Fix adopted.** Every bench of the whole top now caps its time step at 0.25 ns (the fourth field
of its ``.tran``), together with xtrtol 7, gear and KLU. Trap was tried first, because it passed the
accuracy pair and costs a few per cent fewer iterations, but with it the startup bench at slow_cold
stopped at 2.941 us, 3.8 ns after a rising edge of clk16 where ph1 starts, while gear, and trap with
a 0.2 ns step, ran past that point ("Run time of the transistor benches"). The cause is the simulator's retry from a
diverged state, not a node of the circuit, so the limit is the fix and not a workaround that hides
a design fault. The cost of the limit, measured on the first cut, is about 1.7 times the
iterations of the same settings without it, because it sets most of the points between edges. The
probe evidence above stays here, and the probe build and its reader were removed from the
repository with this change. A stop of any bench with these settings reopens this note.

**Reopened.** In the CI run of the commit "Count the decap's stored energy in the regulation bench's
efficiency, ..." (``bash .ci/run`` on a fresh clone, gear, 0.25 ns limit, xtrtol 7, KLU), the whole
bench at fast_hot and activity 1 stopped at 18.1273 us, inside its second window, with "Timestep too
small" (3.125e-22 s, cause unrecorded), after 87,604 accepted points. The same run had gone to its
end (22.5 us, 4,833 s) in the CI run of the commit "Use gear after trap stopped the startup bench at
slow_cold, ...". Between the two the circuit is the same; the bench frame gained ``.param c_tile =
1n`` for the decap, which gives the same capacitance, yet the other whole runs of the two CI runs
differ by up to 0.0011 mV in their window errors and 0.08 % in one energy ratio (slow_cold
identical), so the runs are not bit for bit the same, and the stop lies on one trajectory and not on
the circuit at a fixed point. The waveform that the bench wrote up to the stop shows where: clk16_in
rose at 18.12518 us, tile_clk rose 1.1 ns later, the controller's group code moved 1.3 ns after the
edge (groups 1 and 2 off, inside the dead time, while the group latches are open), and the run
stopped 2.1 ns after the edge, where ph1 starts, as the earlier stops did. The step limit therefore
makes the stops rarer but does not remove them. Copies of the stopped run's folder, run again
outside the repository: as it was, it stopped at the same 18.1273 us (3,134 s), so a deck stops
where it stops every time; with the decap written as the literal 1n, as before, it ran to its end
(3,896 s) with the earlier CI run's figures to the last digit (-0.5597 mV, rank 0 as expected), so
the two ways of writing 1 nF most likely differ in the last bit, and that was enough to move the
trajectory onto the stop. With a 0.2 ns limit it ran to its end as well (4,171 s, 604,818 iterations
against 566,182 for the earlier 0.25 ns run, -0.95 mV, rank 0 as expected), one run and no proof
that 0.2 ns is safe. A copy with reltol 1e-3 was stopped unfinished when the session ended, without
a stop of its own until then.

The power stage alone stopped the same way once more at a crossed corner (ss, 1.32 V, 0 C, res wcs,
cap bcs), on the phase generator with the comparator-clock trip of two long devices in series each
half: ``signoff sim sweeps/crossed.toml power_stage --corner ss_cold_high``, "Timestep too small"
at 1.8155 us, 2.9 ns after a rising edge of clk16, where ph1 starts, with an OSDI warning on the
dead-time resistor just before. The same bench had run to its end there on the phase generator
before that change. Copies of the stopped run's deck outside the repository ran to their end with
a 0.2 ns limit (433 s) and with the timer resistor 781 um instead of 780 um (395 s), with charge per
cycle 4.8777 and 4.8769 pC and mean vdd 0.58134 and 0.58136 V, against 4.877 pC and 0.5814 V on the
earlier phase generator. A change of 0.13 % in one resistor moved the run off the stop, so we read
this stop as another trajectory that meets the simulator's failed retry, not as a fault of the new
trip. Two more runs on that stack stopped at crossed corners, and CI on the trip's next form (one
long device a half) lost the load_step run at typ at 7.3777 us, 2.2 ns after a rising edge of
clk16, a run that had gone to its end in the CI runs before. Since that would fail rows that are
met, the phase generator was put back as it was (failure note "Efficiency at fast_hot below 52 %").
Whether the trip made the stops likelier or only moved the runs cannot be told from four stops.

The regulation bench at fast_hot and 0.40 V stopped the same way at 3.87726 us, 2.3 ns after a
rising edge of clk16, where ph1 starts (``signoff sim build/uncapped.toml regulation --corner
fast_hot --samples 0 --at vset=0.40`` on the commit "Cut the no-load overhead at its fixed vin-side
draws, ...", which had the comparator-clock trip at L = 1 um and a DAC string of 10 kohm units). A
copy of the run's deck with a 0.2 ns limit, outside the repository, ran to its end (vdd_error_mv
-4.73, ripple 12.7 mV, limit cycle 15.0 mV). The other seventeen runs of that set (regulation at
nine pairs of corner and setpoint, load_step, startup, driver_timing and overhead) went to their
ends at 0.25 ns, and so did the same eighteen runs on the commit "Put the DAC string back to 5 kohm
units and 2 pF, ...".
