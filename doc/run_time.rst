Run time of the transistor benches
==================================

Every bench of the whole top simulates the 32 units, the six group drivers, the phase generator, the
comparator, the DAC, the replica path and the controller through d_cosim. That is 578 PSP devices and
39 poly resistors with an OSDI model of their own, and 678 PSP devices with the whole bench's tile
pipeline (counted in the blocks' netlists: array 128, phase_gen 121, DAC 72, replica counter 82,
drivers 60, shifters 40, replica 36, comparator 35, clock buffer 4, tile 100). The first cut had
1,086 and 1,260. Each Newton iteration evaluates every device, and device evaluation takes about
90 % of a run (the "Transient load time" of ``rusage``), so a run costs its time points times its
iterations a point times 10 to 13 us a device, the more the more runs share the machine.

Integration settings
--------------------

Every bench of the whole top uses gear with reltol 2e-3, abstol 1e-10, vntol 1e-5 and KLU
(``benches/frame.inc``), ``set xtrtol=7`` (``signoff/wurmep.toml``, because ngspice keeps trtol at 1
once XSPICE devices are in the circuit), and a maximum step of 0.2 ns in its ``.tran`` line. The
step limit is the fix of the solver stall (failure note "Solver stalls where a slow, high-gain trip
fires the ph1 chain"), where 0.25 ns still let about one run in 700 simulated microseconds stop. It
also sets most of the points, whatever the tolerances are: between edges every step is 0.2 ns, so a
simulated microsecond holds at least 5,000 points. In the CI run of the commit "Resize the
comparator for offset, ..." load_step took 5,660 to 5,780 points and 16,800 to 19,400 iterations a
simulated microsecond at slow_cold and typ. A looser reltol (5e-3) saved 4 % of the iterations on a
1.5 us slice of the regulation bench at typ, and ``.options bypass=1`` changed nothing, so both were
left out.

Trap passed the accuracy pair as well (charge per cycle within 0.056 % and mean vdd within
0.037 mV at all three corners, below) and takes about 15 % fewer iterations on the power stage, but the startup bench at
slow_cold stopped with "timestep too small" at 2.941 us with it, 3.8 ns after a rising edge of clk16
where ph1 starts. The same deck with gear, and with trap and a 0.2 ns step, ran past that point, and
gear ran all 10 us (151,198 iterations, 996 s). So the benches use gear. These were copies of
signoff's run folder for that run, schematic.

Accuracy
--------

``make accuracy`` runs ``benches/power_stage.sp`` (phase_gen, the six group drivers and the array, the
groups of 1, 4 and 8 units enabled, 150 uA, no controller) for 5 us with the benches' settings and
with a reference (gear, reltol 1e-4, abstol 1e-11, vntol 1e-6, trtol 1, the same step limit, and
ngspice's default linear solver rather than KLU), and compares the array input charge per clk16
cycle and the mean vdd over the last 2 us. The limits are 0.5 % and 1 mV.

.. list-table:: power stage, 150 uA, 13 units, schematic, benches' settings with gear
   :header-rows: 1

   * - Corner
     - Reference
     - Benches' settings
     - Charge per cycle
     - Mean vdd
   * - typ
     - 57,657 points, 232,345 iterations, 4.87525 pC
     - 23,471 points, 77,730 iterations
     - 4.87521 pC (-0.001 %)
     - 0.52907 V (+0.010 mV)
   * - slow_cold
     - 57,072 points, 229,059 iterations, 4.84257 pC
     - 23,360 points, 74,182 iterations
     - 4.84238 pC (-0.004 %)
     - 0.46041 V (+0.008 mV)
   * - fast_hot
     - 56,856 points, 226,525 iterations, 4.92544 pC
     - 23,549 points, 76,515 iterations
     - 4.92575 pC (+0.006 %)
     - 0.59559 V (+0.010 mV)

These are ``python3 tools/slice_runs.py accuracy typ`` and the same for slow_cold and fast_hot (what
``make accuracy`` runs), the three side by side with up to 12 other runs on the machine. The pair
passes at every corner.

An earlier form of the bench started vdd at 0.45 V and measured from 0.95 to 2.95 us. It missed at
fast_hot, by +0.88 % and then, with vdd started near its final value, by -0.71 % (mean vdd +0.53
mV). Runs at fast_hot that each changed one setting from the benches' found the cause: with KLU,
reltol 1e-4, trtol 1, abstol 1e-11 with vntol 1e-6, reltol 1e-3 and trap all gave 4.9299 to 4.9317
pC, the reference's tolerances with KLU 4.9311 pC, and the benches' settings without KLU 4.9677 pC,
close to the reference's 4.9670 pC. So the gap was the linear solver, not a tolerance. The operating
point that ngspice finds under .ic differs between the two solvers (vdd at 10 ns 0.594 V with KLU,
0.574 V without), and vdd settles from there with about 0.44 us a time constant, so the early window
held that difference. Two 6 us runs with and without KLU agreed within 0.001 % of charge and 0.001
mV of mean vdd over 3.95 to 5.95 us. The bench now starts vdd near its final value at each corner
and measures from 2.95 to 4.95 us.

With trap, on the circuit before an unused inverter was dropped from phase_gen and with the early
window, the pair gave -0.056, +0.040 and -0.017 % of charge and +0.024, -0.037 and +0.012 mV at typ,
slow_cold and fast_hot.

Cost of each bench
------------------

.. list-table:: measured cost a simulated microsecond, and the cost of each bench in CI
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Simulated a run
     - Measured
     - CPU in all
   * - regulation
     - 27 (3 setpoints, 3 corners, 3 samples)
     - 4.4, 8.0 and 6.8 us at 0.40, 0.45 and 0.50 V, with a 0.15 ns step
     - 98 s/us at typ (0.40 V), 99 to 109 s/us at slow_cold (0.40, 0.45 and 0.50 V, 14,200
       iterations/us), 125 s/us at fast_hot (0.45 V), at 0.25 ns
     - about 320 min by these rates; 213 min in the CI run of "Give the crossed corners on the
       resized comparator, ..." (256 to 699 s a run, below)
   * - load_step
     - 3
     - 8.0 us
     - 125 s/us at fast_hot (18,900 iterations/us)
     - about 45 min
   * - startup
     - 3
     - 8 us
     - 100 s/us at slow_cold with gear (15,100 iterations/us)
     - about 45 min
   * - overhead
     - 2 (0.45 and 0.50 V)
     - 4.8 us
     - 102 s/us at typ
     - 16 min
   * - level_shift, and its planted fault
     - 3 and 3
     - its own step, 36 replica periods
     - 32 to 36 s a run
     - 4 min
   * - whole
     - 6 (2 activities, 3 corners)
     - 24.5 us at typ (it stops when ranked rises), about 30 us at slow_cold, about 23 us at fast_hot
     - 137 s/us at typ (16,660 iterations/us, 408,104 in all, 3,350 s a run)
     - about 380 min, the slow_cold runs about 75 min each

The measured rates come from whole runs of each bench, or of one setpoint of it, with ``signoff
sim`` on an earlier circuit (schematic, nominal), with five to eight runs on the eight cores and
trap, before the benches moved to gear (a few per cent more iterations, up to 18 % at fast_hot in
the first cut's 4 us runs) and to the 0.2 ns step, whose times are in the CI run under "Cost of CI".
The rates at the corners not listed are taken as those of the nearest measured bench, and the whole
bench's slow_cold and fast_hot lengths are estimates from the Gray moves there.

Cost of CI
----------

Every run now goes to its end in CI, the 27 regulation runs included. signoff starts the runs in
the order of the specification's rows, which stand longest run first: the whole bench's six runs
start at once, and load_step, startup, the regulation runs, overhead and level_shift share the
other two cores until the whole runs end. Before the first such CI run the set was costed from
runs on a copy of the tree of the commit "Change the loop law so that the tile's forced cycle
settles, ...", with up to eight runs on the eight cores, at 3.7 ms an iteration on the whole bench
at slow_cold (443,541 and 469,787 iterations, 1,654 and 1,732 s). Nominal regulation runs took
242 to 580 s and the mismatch samples 274 to 644 s, load_step at slow_cold 409 s. With the whole
runs at about 1,700 s, the 27 regulation runs at about 520 s (the 0.15 ns step of the regulation
bench adds up to a third of the points), load_step and startup at about 450 s, overhead at about
250 s and level_shift at 15 s, the set is about 27,000 CPU-seconds, about 57 minutes on eight
cores. The machine ran at
7.4 ms an iteration in the CI run of "Resize the comparator for offset, ...", and at that rate the
same set would need about 115 minutes.

In the CI run of the commit "Use gear after trap stopped the startup bench at slow_cold, ..."
(``bash .ci/run`` on a fresh clone, gear, with two other runs on the machine for part of the time)
the whole took 99 minutes (5,926 s) and the spec check 5,841 s. The whole bench's runs started 6 to
17 minutes in and took 3,347 and 3,570 s at typ, 4,129 and 4,080 s at slow_cold, and 4,384 and
4,833 s at fast_hot, where activity 1's 174 uA at 0.48 V cost the most iterations; the last of them
ended CI. load_step took 936, 832 and 1,192 s, startup 896, 802 and 1,107 s, overhead 514 s and
level_shift 33 to 42 s at typ, slow_cold and fast_hot.

In the CI run of the commit "Count the decap's stored energy in the regulation bench's efficiency,
..." (the same circuit, nothing else on the machine for its first 40 minutes and one or two runs
after that) CI took 84 minutes (5,022 s) and the spec check 4,954 s, because the whole bench at
fast_hot and activity 1 stopped at 18.13 us after 3,336 s ("Timestep too small", failure note
"Solver stalls where a slow, high-gain trip fires the ph1 chain"); had it run to its end as before,
CI would have taken about 90 to 100 minutes. The other whole runs took 3,288 and 3,494 s at typ,
3,767 and 3,705 s at slow_cold and 3,885 s at fast_hot, load_step 1,049, 858 and 1,287 s, startup
995, 875 and 1,253 s, overhead 508 s and level_shift about 30 s.

In the CI run of the commit "Resize the comparator for offset, ..." (gear with the 0.2 ns step,
nothing else on the machine) CI took 70 minutes (4,215 s) and the spec check 4,144 s, with every run
to its end except the capped regulation runs. The whole bench at typ took 7.4 ms an iteration. The
whole bench's runs took 3,262 and 3,556 s at typ (438,313 and 472,118 iterations), 4,049 and 3,939 s
at slow_cold and 3,913 and 4,137 s at fast_hot, load_step 984, 852 and 1,179 s, startup 943, 947 and
1,193 s, overhead 431 and 497 s and level_shift 27 to 30 s.

In the CI run of the commit "Give the crossed corners on the resized comparator, ..." (``bash
.ci/run`` on a fresh clone, nothing else on the machine) every run went to its end, the 27
regulation runs included, and CI took 60 minutes (3,580 s, the spec check 3,531 s). The whole
bench took 3.8 ms an iteration at typ. The whole bench's runs took 1,651 and 1,771 s at typ
(437,987 and 490,512 iterations), 1,629 and 1,717 s at slow_cold and 1,984 and 2,172 s at fast_hot,
load_step 504, 402 and 566 s, startup 445, 404 and 578 s at typ, slow_cold and fast_hot, overhead
254 and 284 s, level_shift 14 s, and the regulation runs (0.15 ns, 0.6 us after each ramp) 256 to
699 s.
The CI run of the commit that added a 1.6 us wait after the regulation ramps took 64 minutes
(3,833 s) and ended with that bench's run at slow_cold, 0.45 V and sample 3 stopped, so the wait
was taken back (failure note
"The 200 uA window at 0.40 V and slow_cold held the ramp's recovery").
