Run time of the transistor benches
==================================

Every bench of the whole top simulates the 32 units, their drivers, the phase generator, the
comparator, the DAC, the replica path and the controller through d_cosim: 1,086 PSP devices and 39
poly resistors with an OSDI model of their own, and 1,260 PSP devices with the whole bench's tile
pipeline (counted in the netlists that signoff writes). Each Newton iteration evaluates all of them,
so a run costs its time points times its iterations a point times 13 to 21 ms, the more the more
runs share the machine: the 1 us slice of the speed table below (15,878 iterations) took 208 s
with the machine to itself and 341 s with six to ten other runs.

Integration settings
--------------------

The benches use gear with reltol 2e-3, abstol 1e-10 and vntol 1e-5 (``benches/frame.inc``), and
keep trtol at 1, which ngspice chooses itself for a deck with XSPICE devices. The first cut used
reltol 1e-3, abstol 1e-11 and vntol 1e-6 with the same trtol.

A trtol of 7 (``set xtrtol=7``) takes about 2.3 times fewer iterations, but runs stop more often
with it. In earlier runs the whole bench stopped with "timestep too small" within 0.4 to 1.6 us at
every corner, each time where the dead-time trip of phase_gen fires the ph1 chain (the failure note
"Solver stalls where a slow, high-gain trip fires the ph1 chain"). In later runs of the same circuit
4 us of the whole bench (activity 0) ran through at all three corners with trtol 7 (typ 6,691
points and 34,959 iterations, slow_cold 6,577 and 35,824, fast_hot 9,056 and 69,180, in 545, 568 and
1,061 s with up to ten runs on the eight cores), while a 1.3 us copy of the regulation bench stopped
at 0.72 us. With trtol 1 the whole bench ran 3 us at typ (10,875 points, 61,133 iterations) and at
slow_cold (10,165 points), and stopped at 7.67 us in a longer run at typ. So stops come at both
settings, and the benches keep trtol 1. These were hand-made copies of signoff's run folders, one
thread each, on the schematic.

Accuracy
--------

``make accuracy`` runs ``benches/power_stage.sp`` (phase_gen, drivers and array with the first 13
units enabled, 150 uA, no controller) with the benches' settings and with a reference (gear, reltol
1e-4, abstol 1e-11, vntol 1e-6, trtol 1), and compares the array input charge per clk16 cycle and the
mean vdd over 2 us.

.. list-table:: power stage, 150 uA, 13 units
   :header-rows: 1

   * - Corner
     - Settings
     - Wall time
     - Points
     - Iterations
     - Charge per cycle
     - Mean vdd
   * - typ
     - reference
     - 1,511 s
     - 24,472
     - 111,662
     - 5.02540 pC
     - 0.52668 V
   * - typ
     - benches'
     - 638 s
     - 10,472
     - 51,044
     - 5.02585 pC (+0.009 %)
     - 0.52669 V (+0.006 mV)
   * - slow_cold
     - reference
     - 981 s
     - 23,964
     - 111,136
     - 4.86422 pC
     - 0.46008 V
   * - slow_cold
     - benches'
     - 458 s
     - 10,244
     - 50,475
     - 4.86427 pC (+0.001 %)
     - 0.46010 V (+0.021 mV)
   * - fast_hot
     - reference
     - 1,011 s
     - 24,716
     - 112,005
     - 5.14850 pC
     - 0.59223 V
   * - fast_hot
     - benches'
     - 471 s
     - 10,675
     - 52,720
     - 5.14864 pC (+0.003 %)
     - 0.59225 V (+0.015 mV)

These are ``python3 tools/slice_runs.py accuracy typ`` and the same for slow_cold and fast_hot (what
``make accuracy`` runs), with two to ten runs on the eight cores. Every corner is within 0.5 % and
1 mV. The charge is integrated by the simulator itself, into 1 nF through a current-controlled
source. An earlier version of the bench integrated the saved current with .meas instead, which
missed part of each ph1 spike and gave -0.93 % at typ for the same pair of settings.

Speed
-----

``make speed`` runs the same 1 us slice of the whole bench from reset (activity 1) with the first
cut's settings and with the benches' settings, one run after the other.

.. list-table:: 1 us of the whole bench from reset, activity 1
   :header-rows: 1

   * - Corner
     - Settings
     - Wall time
     - Points
     - Iterations
     - Old over new
   * - typ
     - first cut's
     - 394 s
     - 3,731
     - 19,878
     -
   * - typ
     - benches'
     - 341 s
     - 2,943
     - 15,878
     - 1.16
   * - slow_cold
     - first cut's
     - 354 s
     - 3,089
     - 15,774
     -
   * - slow_cold
     - benches'
     - 373 s
     - 2,446
     - 12,343
     - 0.95
   * - fast_hot
     - first cut's
     - 580 s
     - 5,719
     - 31,713
     -
   * - fast_hot
     - benches'
     - 433 s
     - 4,452
     - 25,576
     - 1.34

These are ``python3 tools/slice_runs.py speed typ`` and the same for slow_cold and fast_hot (what
``make speed`` runs), with six to ten other runs on the eight cores, so the wall times carry a
20 % spread of their own and only the points and iterations compare cleanly. Both settings ran on
the circuit of this commit. The first cut's own slice took 6,558 points and 27,500 iterations at
typ, 6,065 points at slow_cold and 9,271 at fast_hot, so most of the gain came from the circuit
(the trips in phase_gen and 148 fewer devices): 2.2 to 2.5 times fewer points and 1.7 times fewer
iterations at typ. The settings add about 20 % fewer iterations. The goal of six times the first
cut's speed is not met, because trtol must stay at 1 while the stall above is open.

Where the points go
-------------------

In the 1 us slice from reset at typ (the speed table's run with the benches' settings, repeated with
the phase and clock nodes saved; schematic), 60 % of the accepted points lay in the first 5 ns after
each edge of clk16 (about 60 after the rising edge, where ph2 ends and ph1 starts, and 50 after the
falling one), 12 % in the 5 ns after clk_cmp, and 23 % were steps at the 1 ns limit that
``.tran 1n`` sets. A larger limit saves those points but not their iterations: with a 10 ns limit a 1.3 us
copy of the regulation bench took 11 % fewer points and 1 % fewer iterations.

Settings tried against the stall
--------------------------------

The same 1.3 us copy of the regulation bench (a hand-made copy of signoff's deck on this circuit,
schematic; typ, 0.45 V, 150 uA from the start, so vdd fell to about 0.36 V), each run on its own
folder with up to nine runs on the eight cores. Only points,
iterations and where a run stopped compare across rows.

.. list-table:: regulation bench copy, 1.3 us at typ
   :header-rows: 1

   * - Settings (the benches' unless named)
     - Points
     - Iterations
     - Outcome
   * - the benches'
     - 4,460
     - 23,727
     - ran through
   * - itl4 6
     - 4,460
     - 23,727
     - ran through, identical to the benches' run, so itl4 either never bound or was not read
   * - vntol 1e-4, abstol 1e-9
     - 4,438
     - 22,705
     - ran through
   * - maximum step 10 ns
     - 3,974
     - 23,512
     - ran through
   * - reltol 5e-3
     - 3,353
     - 18,819
     - ran through
   * - trap
     - 3,321
     - 18,280
     - ran through
   * - trtol 3
     - 3,126
     - 17,786
     - ran through
   * - reltol 1e-2
     - 2,598
     - 13,955
     - ran through
   * - trap, trtol 3
     - 2,338
     - 12,000
     - ran through; stopped at 0.440 us at slow_cold
   * - trap, reltol 5e-3
     - 1,182 to the stop
     - 14,798 to the stop
     - stopped at 0.659 us
   * - trtol 7
     - 833 to the stop
     - 14,650 to the stop
     - stopped at 0.722 us

Every stop printed "timestep too small ... cause unrecorded", as the failure of the note "Solver
stalls where a slow, high-gain trip fires the ph1 chain" does; the state after the stop was read,
and found NaN, for the trtol 7 run only. With the bench's own loads and trtol 3, the run at fast_hot
and 0.45 V stopped at 0.645 us.
No relaxed setting was tried over the length of a whole bench at every corner, and none is used:
each would need that before it could stand, and the ones that lengthen the steps are the ones that
stopped.

Step limits, read with the probe model
--------------------------------------

``tools/stall_probe.py`` reruns a deck with a copy of the kit's PSP103 that prints each Newton
iterate beyond 3 V (failure note on the solver stall). The tries that end a run are those that
reach another regenerative stage: a wild iterate in the array and drivers drives amperes into vdd,
whose flip-flops then overflow, and at slow_cold one in the comparator's output latch reached the
level shifters. A 0.25 ns step limit removed the tries in the power stage at typ and slow_cold,
carried the two regulation decks that had stopped at slow_cold past their stops, and costs little
where trtol 1 holds the steps short anyway.

.. list-table:: regulation bench copy, 1.3 us at typ (as above), through the probe model
   :header-rows: 1

   * - Settings (the benches' unless named)
     - Points
     - Iterations
     - Tries beyond 3 V
     - Of them in array and drivers
     - Outcome
   * - the benches'
     - 3,976
     - 23,506
     - 216
     - 22 (up to 8.7 V)
     - ran through
   * - maximum step 0.5 ns
     - 5,499
     - 25,753
     - 155
     - 14 (up to 7.4 V)
     - ran through
   * - maximum step 0.25 ns
     - 7,677
     - 28,905
     - 47
     - none
     - ran through
   * - trtol 7, maximum step 0.25 ns
     - 5,957
     - 20,267
     - 107
     - 9 (up to 10 V)
     - ran through
   * - trtol 7
     - 834 to the stop
     - 14,786 to the stop
     - 87
     - 5, the last one to 1.4e38 V
     - stopped at 0.7215 us

.. list-table:: whole bench, activity 0, the first 3 us, through the probe model
   :header-rows: 1

   * - Corner and settings
     - Points
     - Iterations
     - Tries beyond 3 V
     - Of them in array and drivers
   * - typ, maximum step 0.25 ns
     - 16,619
     - 64,593
     - 177
     - 1 (3.9 V)
   * - slow_cold, maximum step 0.25 ns
     - 14,923
     - 48,335
     - 57
     - none
   * - fast_hot, maximum step 0.25 ns
     - 20,252
     - 99,941
     - 251
     - 19 (up to 8.8 V)
   * - typ, trtol 7, maximum step 0.25 ns
     - 13,456
     - 46,192
     - 237
     - 16 (up to 15 V)
   * - slow_cold, trtol 7, maximum step 0.25 ns
     - 13,135
     - 37,988
     - 141
     - none
   * - fast_hot, trtol 7, maximum step 0.25 ns
     - 13,885
     - 62,319
     - 380
     - 104 (up to 6.3 V)

All of these ran through. With the benches' settings and no limit, 3 us of the whole bench took
61,133 iterations at typ (above), so a 0.25 ns limit costs about 6 % there. At fast_hot, where the
gates are fastest, 0.25 ns still left 19 tries in the drivers, all of them recovered. These were hand-made
copies of signoff's run folders, schematic, with up to ten runs on the eight cores. No setting here
is used by the benches, because a step limit hides the stall rather than removes it, and the note
stays open.

Cost of CI
----------

Runs of signoff's configuration with the run limits raised (``make long-config``), with up to ten
runs on the eight cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Wall time of one run
   * - overhead, typ
     - 4.8 us
     - 18 min
   * - load_step, typ, slow_cold, fast_hot
     - 5.8 us
     - 26, 25 and 44 min
   * - regulation, typ, 0.45 V
     - 12.3 us
     - 65 min
   * - whole, typ
     - 24 us
     - stopped with "timestep too small" at 7.67 us (activity 0) after 39 min; activity 1 stopped by
       hand after 80 min, short of its end

The regulation rows need 27 runs of 7.3, 12.3 and 9.3 us (at 0.40, 0.45 and 0.50 V), the whole rows
six runs of 24 to 29 us and the startup rows three runs of 12 us. At 4 to 8 minutes a simulated
microsecond these 36 runs need about 40 hours of one core, so CI (90 minutes on eight cores) stops
them after 5 minutes, which signoff's default patience of 3 makes 15, and their rows stay in the
pending list. Even at trtol 7, were it safe, the 36 runs would need about 22 hours of one core
(136, 142 and 265 s a simulated microsecond at typ, slow_cold and fast_hot, from the 4 us runs
above), about twice the twelve core-hours of CI, and the whole bench at slow_cold alone (29 us)
about 70 minutes, over the 45 minutes allowed a run. The overhead and load_step runs fit and run to
their end. In the CI run on a fresh
clone of the commit that set the regulation bench's first plateau (59 minutes in all) they took 17
minutes (overhead) and 25, 27 and 41 minutes (load_step at slow_cold, typ and fast_hot); in the one
before (67 minutes) 20, 29, 32 and 48 minutes.