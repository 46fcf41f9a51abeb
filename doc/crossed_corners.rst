Crossed corners
===============

The three sign-off corners pair the slow models with cold and low Vin, and the fast models with
hot and high Vin. The specification allows Vin from 1.08 to 1.32 V and 0 to 85 C on their own,
so before the corners count as closed we ran each block's shortest bench once at seven crossings
of the two. ``sweeps/crossed.toml`` adds these corners to ``signoff/wurmep.toml`` and adds a bench
for ``benches/power_stage.sp``. It names no row, and CI never reads it. The locked corners are
unchanged.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - MOS
     - Vin (V)
     - Temperature (C)
     - res, cap
     - What it aims at
   * - ss_cold_high
     - ss
     - 1.32
     - 0
     - wcs, bcs
     - level shifter pull-ups at their strongest against its slowest pull-downs from vdd;
       comparator and replica at their slowest
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - wcs, bcs
     - least drive in the switches and drivers
   * - ff_cold_high
     - ff
     - 1.32
     - 0
     - bcs, wcs
     - fastest gates, shortest dead time
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs, wcs
     - most leakage against the least headroom
   * - ss_cold_low_rc_fast
     - ss
     - 1.08
     - 0
     - bcs, wcs
     - shortest RC delays in phase_gen with the slowest gates, largest unit capacitor
   * - ff_hot_high_rc_slow
     - ff
     - 1.32
     - 85
     - wcs, bcs
     - longest RC delays with the fastest gates, smallest unit capacitor
   * - sf_cold_high
     - sf (slow n, fast p)
     - 1.32
     - 0
     - typ, typ
     - the level shifter's NMOS pull-downs against its PMOS pull-ups, the comparator's PMOS
       pair against its NMOS latch

We left out fs, and tt at 1.20 V with the passives at either extreme.

Running them
------------

``make crossed`` runs, for every crossed corner, one bench after the other::

    signoff sim sweeps/crossed.toml BENCH --corner CORNER --samples 0 -j 1 --out build/signoff/crossed/BENCH.CORNER [--at ...]

with ``--at vtile=0.40 --at ring_period=P`` for ``level_shift`` and ``--at ring_period=P`` for
``counter``, and ``--at vset=0.45`` for ``overhead``. The level_shift and counter benches pick their
run length from Vin alone, which at a crossed corner would give the wrong ring. So each corner
carries the replica's period at 0.40 V and at 0.45 V in the make target. We measured these with
``level_shift`` at the corner, at ``vtile=0.40`` and ``vtile=0.45``.

``benches/power_stage.sp`` now carries the benches' own options (gear, reltol 2e-3, abstol 1e-10,
vntol 1e-5, rshunt 1e12, KLU). It has no XSPICE device, so trtol stays at 7. ``tools/slice_runs.py``
drops the line and sets its own.

Every figure below comes from the schematic at the corner's nominal models, without mismatch, on
the circuit of the commit that added this file. The comparator-clock trip and the clock input
buffer have changed since (failure note "No-load overhead above 12 uW at 0.50 V"), and the
crossings were not run again on them. Up to three of these runs went side by side,
one thread each, on a machine shared with other runs, so the run times are only a guide.

Results
-------

No block stopped working at a crossed corner, and every block met its target there. The
no-load input power rises well above the 12 uW that the specification sets at typ at every ff and
sf corner (below), and one disable edge at ss_cold_low_rc_fast shortened a ph1 by 0.93 ns.

Level shifter and replica
~~~~~~~~~~~~~~~~~~~~~~~~~

``level_shift``, vdd domain at 0.40 V. The target is 0 lost edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - ring_period given
     - Replica (MHz)
     - Counts
     - Lost edges
     - Shifters (uW)
     - Run time (s)
   * - ss_cold_high
     - 2.73 us
     - 0.366
     - 17
     - 0
     - 0.133
     - 25
   * - ss_hot_low
     - 300 ns
     - 3.60
     - 19
     - 0
     - 0.126
     - 23
   * - ff_cold_high
     - 68 ns
     - 15.6
     - 19
     - 0
     - 0.631
     - 23
   * - ff_hot_low
     - 22 ns
     - 48.5
     - 19
     - 0
     - 0.865
     - 22
   * - ss_cold_low_rc_fast
     - 2.9 us
     - 0.342
     - 17
     - 0
     - 0.063
     - 24
   * - ff_hot_high_rc_slow
     - 20.6 ns
     - 51.8
     - 19
     - 0
     - 1.67
     - 21
   * - sf_cold_high
     - 560 ns
     - 1.90
     - 18
     - 0
     - 0.220
     - 23

The first tries at ff_cold_high (250 ns) and sf_cold_high (1.5 us) also lost no edge, in 69 and 50
counts. The runs at 0.45 V that gave the counter's clock lost no edge either (replica at 1.58,
9.86, 36.8, 85.5, 1.47, 91.3 and 7.08 MHz in the order of the table). One of them stopped: at
sf_cold_high with a 500 ns period (3.1 ns maximum step) ngspice ended with "Timestep too small" at
16.91 us, at the replica's tie-low output (node ``xrep.low``). The same run with 180 ns (1.1 ns
step) went to its end.

Replica counter
~~~~~~~~~~~~~~~

``counter``, every start state, on 0.45 V and clocked 1.1 times faster than the replica at that
corner. The target is 0 illegal steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock (MHz)
     - Illegal steps
     - Fewest counts
     - Current of one counter (nA)
     - Run time (s)
   * - ss_cold_high
     - 1.74
     - 0
     - 16
     - 20.3
     - 114
   * - ss_hot_low
     - 10.9
     - 0
     - 16
     - 127
     - 101
   * - ff_cold_high
     - 40.4
     - 0
     - 16
     - 503
     - 94
   * - ff_hot_low
     - 94.0
     - 0
     - 16
     - 1,190
     - 99
   * - ss_cold_low_rc_fast
     - 1.62
     - 0
     - 16
     - 19.6
     - 140
   * - ff_hot_high_rc_slow
     - 100
     - 0
     - 16
     - 1,212
     - 95
   * - sf_cold_high
     - 7.80
     - 0
     - 16
     - 93.8
     - 120

The counter and replica run from vdd alone, so the runs at ss_cold_high and ff_hot_low repeat
those at slow_cold and fast_hot (the same clock and figures).

Phase generator and drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``driver_timing``. The targets are no ph2 of the swept group shorter than the always-enabled
group's, and every enable edge that reaches the latches in time taken in its own cycle. The
controller's group code reaches the latches 0.11 to 0.49 ns after clk16 (kit Liberty,
``sg13g2_dfrbpq_1``), before the clock tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - ph2 short (ns)
     - ph1 short (ns)
     - Taken in own cycle up to (ns after clk16)
     - Points, iterations
     - Run time (s)
   * - ss_cold_high
     - 0.0007
     - 0.007
     - 2.75
     - 42,648, 134,448
     - 263
   * - ss_hot_low
     - 0.0002
     - 0.137
     - 3.35
     - 41,936, 126,013
     - 258
   * - ff_cold_high
     - 0.0001
     - 0.017
     - 2.15
     - 43,286, 145,034
     - 387
   * - ff_hot_low
     - 0.0001
     - 0.023
     - 2.35
     - 42,211, 129,836
     - 311
   * - ss_cold_low_rc_fast
     - 0.0003
     - 0.930
     - 3.25
     - 42,105, 122,699
     - 528
   * - ff_hot_high_rc_slow
     - 0.00001
     - 0.016
     - 2.35
     - 42,952, 143,261
     - 637
   * - sf_cold_high
     - 0.0003
     - 0.018
     - 2.25
     - 43,214, 143,555
     - 279

The sign-off corners gave 3.55 ns at slow_cold and 2.15 ns at fast_hot ("Blocks, outside CI" in
the README), so the least margin over the flops' clock-to-Q stays at about 1.8 ns (sf_cold_high,
2.25 against at most 0.49 ns). The 0.93 ns ph1 at ss_cold_low_rc_fast came from a disable edge
3.15 ns after clk16, just past the capture window, where the latch was closing. The group still
ran that ph1, starting 0.9 ns late (27.0 against 27.9 ns), and the next cycle was off as it should
be. The 0.137 ns at ss_hot_low came the same way from an edge 3.25 ns after clk16. Both are far
from where the controller's edges arrive.

Power stage
~~~~~~~~~~~

``power_stage``, 13 units, 150 uA, 5 us. Mean vdd and array input charge per clk16 cycle over the
last 2 us. Vdd here shows the headroom above the highest setpoint, 0.50 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vin (V)
     - Mean vdd (V)
     - Charge per cycle (pC)
     - Run time (s)
   * - slow_cold (locked)
     - 1.08
     - 0.4604
     - 4.842
     - 434
   * - fast_hot (locked)
     - 1.32
     - 0.5956
     - 4.926
     - 430
   * - ss_cold_high
     - 1.32
     - 0.5814
     - 4.877
     - 211
   * - ss_hot_low
     - 1.08
     - 0.4605
     - 4.844
     - 428
   * - ff_cold_high
     - 1.32
     - 0.5958
     - 4.911
     - 476
   * - ff_hot_low
     - 1.08
     - 0.4753
     - 4.883
     - 423
   * - ss_cold_low_rc_fast
     - 1.08
     - 0.4736
     - 4.869
     - 464
   * - ff_hot_high_rc_slow
     - 1.32
     - 0.5816
     - 4.892
     - 487
   * - sf_cold_high
     - 1.32
     - 0.5892
     - 4.895
     - 472

The two locked corners ran the same way, with ``--corner slow_cold`` and ``--corner fast_hot``.
The least headroom is at low Vin with the slow models, and heat does not make it worse:
ss_hot_low holds 0.4605 V, the same as slow_cold. The larger unit capacitor of cap wcs lifts vdd
by 13 mV at ss and 1.08 V (ss_cold_low_rc_fast). For scale, a lossless 2:1 array would draw
4.69 pC a cycle at 150 uA. No run stopped.

Overhead
~~~~~~~~

``overhead``, no load, setpoint 0.45 V. The targets are a mean vdd within 15 mV of 0.45 V and,
at typ only, at most 12 uW (11.35 uW in CI).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean vdd (V)
     - Input power (uW)
     - Run time (s)
   * - ss_cold_high
     - 0.4497
     - 11.60
     - 323
   * - ss_hot_low
     - 0.4497
     - 7.83
     - 331
   * - ff_cold_high
     - 0.4525
     - 18.59
     - 581
   * - ff_hot_low
     - 0.4498
     - 14.60
     - 533
   * - ss_cold_low_rc_fast
     - 0.4497
     - 7.30
     - 512
   * - ff_hot_high_rc_slow
     - 0.4513
     - 24.61
     - 975
   * - sf_cold_high
     - 0.4508
     - 14.40
     - 374

The mean vdd held the setpoint at every corner, within 2.5 mV. The power rises with Vin and
with the ff models. At every ff and sf corner it is well above the 12 uW that holds at typ, and
``signoff sim`` prints the overhead row as missed there because ``--corner`` replaces the row's
own corner list. The locked fast_hot corner has no overhead figure from CI. A copy of the
ff_cold_high run's deck at 85 C (the fast_hot models and Vin), with the array's ammeter, the
reference and the group code saved, gave 23.65 uW at fast_hot, a mean vdd of 0.4507 V and 0.125
units enabled on average. Of the 23.65 uW the array took 3.09 uW and the DAC string 0.70 uW, so
about 19.9 uW went to the phase generator, the drivers, the comparator, the level shifters and
leakage on vin. That copy ran outside ``make crossed`` (plain ngspice in the copied folder, 1,066
s). So the crossings add little to what fast_hot already draws (24.61 uW at ff_hot_high_rc_slow).

The phase generator again
~~~~~~~~~~~~~~~~~~~~~~~~~

After these runs the comparator-clock trip of the phase generator was rebuilt, to cut its crowbar
current at fast_hot (failure note "Efficiency at fast_hot below 52 %"), first as a series stack of
two L = 0.5 um devices a half. ``driver_timing`` and ``power_stage`` ran again at every crossed
corner on that stack (the same commands, a clone of the commit that merged it, two runs side by
side). Eleven of the fourteen runs went to their end with the figures above to within 0.2 %
of charge per cycle and 0.1 mV of mean vdd, ph2 at most 0.0007 ns short and every enable edge up to
2.15 to 3.35 ns after clk16 taken in its own cycle. The largest ph1 shortfall was 0.32 ns, at
ss_cold_low_rc_fast. Three runs stopped with "Timestep too small" 2.4 to 2.9 ns after a rising edge
of clk16: ``power_stage`` at ss_cold_high (1.815 us) and sf_cold_high (2.565 us), and
``driver_timing`` at ff_hot_low (0.565 us). None of the fourteen had stopped on the phase
generator before. The stops are in the failure note "Solver stalls where a slow, high-gain trip
fires the ph1 chain". The stack's two internal nodes float for half of every cycle, so the trip is
then one L = 1 um device a half, which draws about as little. Neither form was landed, because
CI's load_step run at typ stopped with the second (failure note "Efficiency at fast_hot below
52 %"), so the tables above are on the phase generator of this commit. On that last form only the
power stage ran, at the three sign-off corners (``signoff sim sweeps/crossed.toml power_stage --corner
typ,slow_cold,fast_hot --samples 0``): 4.8756, 4.8422 and 4.9258 pC a cycle and 0.52907, 0.46041
and 0.59559 V, within 0.01 % and 0.01 mV of the earlier phase generator, and none stopped. The
crossed corners were not run on it.

Open points
-----------

None of the runs calls for another corner in sign-off.

- The no-load power at fast_hot (23.65 uW) and at the ff and sf crossings (14.4 to 24.6 uW) is two
  to four times the typ figure. The specification bounds it at typ only, but it is the same
  overhead that makes the efficiency at fast_hot miss 52 %, and it does not fall with the load.
- The disable edge at 3.15 ns after clk16 at ss_cold_low_rc_fast shortened a ph1 by 0.93 ns
  (3.3 %), more than the 0.51 ns seen before at slow_cold. It is outside the controller's window
  of 0.11 to 0.49 ns, so the loop never sees it.
