Run time of the transistor benches
==================================

Every bench simulates the whole top with its 32 units, drivers, phase generator, comparator, DAC,
replica path and the controller through d_cosim, about 1,300 PSP devices. Each Newton iteration
evaluates all of them, so the run time is set by the number of time points and iterations. The
array's switching every half cycle sets a floor of about 60 points a clk16 cycle, and the points
bunch within 3 ns of each clk16 edge.

Timing slices
-------------

The slices ran the whole-bench deck (tile pipeline included) at the typical corner from reset with
``ngspice -b`` and one thread.

.. list-table::
   :header-rows: 1

   * - Slice
     - Settings
     - Simulated
     - Wall time
     - Accepted points
   * - ``y4``
     - gear, reltol 1e-3, abstol 1e-11, vntol 1e-6, rshunt 1e12, trtol 7 (``set xtrtol=7``)
     - 1.5 us
     - 324 s
     - 2,813 (553 rejected)
   * - ``y4r``
     - the same with reltol 2e-3
     - 1.5 us
     - 173 s
     - not recorded

These ran while up to thirteen other ngspice processes shared the eight cores, so they are upper
bounds. The slice at fast_hot that the plan asked for was not timed on its own.

With trtol 7 the benches stopped with "timestep too small" a few ns after a clk16 edge at
different cycles, and the fixes in the phase generator (the failure note "Solver stalls at ph1 on
the phase generator's RC nodes") only moved the failure. The benches now keep ngspice's own
choice of trtol 1 for a circuit with XSPICE devices, which passed the failing point in the one
test it had, at a higher cost a microsecond that has not been timed on an idle machine.

Consequences
------------

At 3 to 7 minutes a simulated microsecond the benches need:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs at every corner and sample
     - Estimated wall time of one run
   * - regulation
     - 12.6 to 13.6 us
     - 27
     - about 95 min at typ and 0.45 V with trtol 1, measured
   * - whole
     - 25 us
     - 6
     - 75 to 125 min
   * - load_step
     - 6.6 us
     - 3
     - 20 to 35 min
   * - startup
     - 12 us
     - 3
     - 36 to 60 min
   * - overhead
     - 8 us
     - 1
     - 25 to 40 min
   * - level_shift
     - 2 to 200 us of the replica path alone
     - 3
     - 2 min at fast_hot, 6 min at typ, 28 min at slow_cold

This is far over the plan's budget of 90 minutes for CI and 60 minutes for any one run. The whole
bench cannot be shortened without shortening the window of eight REFCLK periods, and the
regulation bench keeps its 2 us of settling and 2 us of measurement per plateau. CI stops every
bench of the whole top after 4 minutes, which leaves those rows open in the pending list, and
gives the level shifter's bench an hour. The figures that CI can't reach are made by
``make figures`` and ``make typical``, with the run limits raised, and the README names each run.

CI with these limits
--------------------

``bash .ci/run`` on a fresh clone of the commit "Keep ngspice's trtol for XSPICE circuits, give
the level shifter bench an hour in CI, record the run times", with an empty HOME, took 3,132 s. Its
sign-off ended SIGNOFF OPEN: the lock and the planted level-shifter fault passed, the level_shifter
row was met at all three corners, and the other 22 rows of the specification stood open as listed.
The slowest items were the level shifter's bench at slow_cold (about 28 minutes, clean and with the
planted fault) and the 27 regulation runs at 4 minutes each.
