Run time of the transistor benches
==================================

Every bench of the whole top simulates the 32 units, the six group drivers, the phase generator, the
comparator, the DAC, the replica path and the controller through d_cosim. That is 580 PSP devices and
39 poly resistors with an OSDI model of their own, and 680 PSP devices with the whole bench's tile
pipeline (counted in the blocks' netlists: array 128, phase_gen 123, DAC 72, replica counter 82,
drivers 60, shifters 40, replica 36, comparator 35, clock buffer 4, tile 100). The first cut had
1,086 and 1,260. Each Newton iteration evaluates every device, and device evaluation takes about
90 % of a run (the "Transient load time" of ``rusage``), so a run costs its time points times its
iterations a point times 10 to 13 us a device, the more the more runs share the machine.

Integration settings
--------------------

Every bench of the whole top uses trap with reltol 2e-3, abstol 1e-10, vntol 1e-5 and KLU
(``benches/frame.inc``), ``set xtrtol=7`` (``signoff/wurmep.toml``, because ngspice keeps trtol at 1
once XSPICE devices are in the circuit), and a maximum step of 0.25 ns in its ``.tran`` line. The step
limit is the fix of the solver stall (failure note "Solver stalls where a slow, high-gain trip fires
the ph1 chain"). It also sets most of the points: between edges every step is 0.25 ns, so a simulated
microsecond holds about 4,300 points and 14,000 to 17,000 iterations whatever the tolerances are. A
looser reltol (5e-3) saved 4 % of the iterations on a 1.5 us slice of the regulation bench at typ, and
``.options bypass=1`` changed nothing, so both were left out.

Accuracy
--------

``make accuracy`` runs ``benches/power_stage.sp`` (phase_gen, the six group drivers and the array, the
groups of 1, 4 and 8 units enabled, 150 uA, no controller) for 3 us with the benches' settings and
with a reference (gear, reltol 1e-4, abstol 1e-11, vntol 1e-6, trtol 1, the same step limit), and
compares the array input charge per clk16 cycle and the mean vdd over 2 us. The limits are 0.5 % and
1 mV.

.. list-table:: power stage, 150 uA, 13 units, schematic
   :header-rows: 1

   * - Corner
     - Reference
     - Benches' settings
     - Charge per cycle
     - Mean vdd
   * - typ
     - 34,929 points, 142,088 iterations
     - 12,964 points, 38,186 iterations
     - 5.06572 pC (-0.056 %)
     - 0.52598 V (+0.024 mV)
   * - slow_cold
     - 34,583 points, 139,431 iterations
     - 12,868 points, 38,441 iterations
     - 4.86307 pC (+0.040 %)
     - 0.46003 V (-0.037 mV)
   * - fast_hot
     - 34,638 points, 139,452 iterations
     - 13,053 points, 39,081 iterations
     - 5.20242 pC (-0.017 %)
     - 0.59155 V (+0.012 mV)

These are ``python3 tools/slice_runs.py accuracy typ`` and the same for slow_cold and fast_hot (what
``make accuracy`` runs), three of them side by side with up to four other runs on the machine.

Cost of each bench
------------------

BUDGET_TABLE

Cost of CI
----------

CI_COST
