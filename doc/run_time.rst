Run time of the transistor benches
==================================

Every bench simulates the whole top with its 32 units, drivers, phase generator, comparator, DAC,
replica path and the controller through d_cosim, about 1,300 PSP devices. Each Newton iteration
evaluates all of them, so the run time is set by the number of time points and iterations, and the
array's switching every half cycle sets a floor of about 60 points a cycle.

Timing slices
-------------

All slices were run with ``ngspice -b`` on the whole-bench deck (tile pipeline included) at the
typical corner, from reset, with one thread.

.. list-table::
   :header-rows: 1

   * - Slice
     - Settings
     - Simulated
     - Wall time
     - Accepted points
   * - ``y4`` (kit buffers after the controller's bridges)
     - gear, reltol 1e-3, abstol 1e-11, vntol 1e-6, rshunt 1e12, xtrtol 7
     - 1.5 us
     - 324 s
     - 2,813 (553 rejected)
   * - ``y4r``
     - the same with reltol 2e-3
     - 1.5 us
     - 173 s
     - not recorded

Note that these slices ran while up to thirteen other ngspice processes shared the eight cores, so
they are upper bounds. reltol 2e-3 was dropped again because it stopped with "timestep too small"
at the first ph1 after a unit was enabled in the regulation bench (the note "Solver stalls at ph1 on the phase generator's RC nodes" has the
details), while reltol 1e-3 and a 0.5 ns step limit both ran through.

Consequences
------------

At about 3 to 4 minutes a simulated microsecond the benches need:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs at every corner and sample
     - Estimated wall time of one run
   * - regulation
     - 12.6 to 13.6 us
     - 27
     - 40 to 55 min
   * - whole
     - 25 us
     - 6
     - 75 to 100 min
   * - load_step
     - 6.6 us
     - 3
     - 20 to 27 min
   * - startup
     - 12 us
     - 3
     - 36 to 48 min

This is far over the plan's budget of 90 minutes for CI and 60 minutes for any one run. The
whole bench cannot be shortened without shortening the 8-period window, and the regulation bench
keeps its 2 us of settling and 2 us of measurement per plateau. The figures that CI can't reach
are made by ``make typical`` and the ``signoff sim`` runs named in the README, and CI caps each
bench's run so that it finishes in time, which leaves those rows open in the pending list.
