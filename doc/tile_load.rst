Tile pipeline load
==================

The whole bench loads vdd with the replica, its counter, the level shifters' vdd side and the tile
pipeline (``benches/tile_pipeline.sp``), which ``tile_clk`` clocks. The controller ranks 0.42
against 0.48 V by array input energy per replica cycle, which in the ideal 2:1 converter is Vin/2
times the charge drawn from vdd per replica cycle, Q = I / f. The tile is built so that this
ranking can go either way and so that the whole vdd load stays inside 20 to 200 uA at every
corner.

Design
------

The tile keeps a short register path of kit cells, two ``sg13g2_dfrbpq_1`` flops with the
``sg13g2_xor2_1`` and ``sg13g2_mux2_1`` that the replica ring copies. With ``act`` high the first
flop toggles every cycle and the second follows it. With ``act`` low both hold, while the clock
and the clock grid keep switching. The rest of the load is a few device instances scaled by m:

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
   * - clock grid
     - ``sg13g2_inv_4`` from ``clk``, one driver unit, then ``grid_drive`` units into
       ``grid_wire`` of wire. It switches at both activities.
   * - datapath
     - ``sg13g2_inv_4`` from the second flop, one driver unit, then ``data_drive`` units into
       ``data_gates`` gates of 11 um by 10 um. It switches only with ``act`` high, once every two
       cycles.
   * - idle logic
     - ``idle_gates`` off NMOS of 10 um by 2 um from vdd to ground, leakage only.

The tile has 100 PSP devices: 64 in the flops, 22 in the xor2 and mux2, 4 in the two
``inv_4`` cells and 10 device instances. The earlier tile had 174.

Three effects set the ranking. The switched charge of a wire rises as vdd, 1.143 times from 0.42
to 0.48 V. The leakage of a long off NMOS rises only about 1.05 times, but the replica runs 3.0
times faster at 0.48 V at typ, 5.5 times at slow_cold and 1.85 times at fast_hot, so the leakage
charge per cycle falls by that much. The charge of a gate load near threshold rises faster than
vdd (1.20 times at ff and 85 C for the data gates). So an idle tile is cheaper per cycle at
0.48 V at every corner, while it draws more power there. A busy tile can be cheaper at 0.42 V
only at fast_hot, where the replica's frequency rises least, and the data load is a gate load to
help it.

Values per corner
-----------------

The deck knows the corner only by Vin (the parameter ``vdd``), so every value is a conditional
on it. The leakage is about the same current at every corner, while the switched capacitance
follows the replica frequency, which spreads over 100 times between corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - slow_cold (1.08 V)
     - typ (1.20 V)
     - fast_hot (1.32 V)
   * - ``grid_drive`` (units)
     - 16
     - 4
     - 1
   * - ``grid_wire``
     - 45 pF
     - 2.5 pF
     - 0.05 pF
   * - ``data_drive`` (units)
     - 8
     - 4
     - 2
   * - ``data_gates``
     - 75
     - 7
     - 5
   * - ``idle_gates``
     - 150,000
     - 10,000
     - 245
   * - ``driver_length``
     - 0.3 um
     - 0.13 um
     - 0.13 um

At slow_cold the drivers are 0.3 um long, because at minimum length the grid fell only to
0.28 V (failure note "Tile clock grid does not swing at slow_cold with minimum-length drivers").
With the values above it swings from rail to rail at 0.42 and 0.48 V there.

Results
-------

The table was made by ``python3 sweeps/tile_load.py --timing``, run from the worktree's root. It
runs ``sweeps/tile_load.sp`` directly in ngspice with the kit's corner sections (mos, res and cap
as in the sign-off corners) on a fixed vdd source, with the replica, the replica counter, the four
level shifters (vin at the corner's Vin) and the tile. The ring and the counter start running, as
in the level_shift bench. Each figure is taken over ten whole replica periods after three periods
of start-up: the mean current from the vdd source, the replica frequency and the charge per
replica cycle. All figures are from the schematic at nominal models. Another counter with fewer
devices is being made at the same time, and its current may differ slightly from the counter
simulated here.

.. list-table::
   :header-rows: 1

   * - Corner
     - act
     - I at 0.42 V (uA)
     - I at 0.48 V (uA)
     - f at 0.42 V (MHz)
     - f at 0.48 V (MHz)
     - Q at 0.42 V (pC)
     - Q at 0.48 V (pC)
     - Q(0.48) / Q(0.42)
     - P(0.48) / P(0.42)
     - Cheaper
   * - typ
     - 0
     - 30.5
     - 62.0
     - 8.900
     - 27.09
     - 3.431
     - 2.287
     - 0.667
     - 2.32
     - 0.48 V
   * - typ
     - 1
     - 41.3
     - 102.4
     - 8.900
     - 27.09
     - 4.641
     - 3.779
     - 0.814
     - 2.83
     - 0.48 V
   * - slow_cold
     - 0
     - 27.2
     - 90.9
     - 0.660
     - 3.620
     - 41.18
     - 25.10
     - 0.610
     - 3.82
     - 0.48 V
   * - slow_cold
     - 1
     - 33.5
     - 135.5
     - 0.660
     - 3.620
     - 50.80
     - 37.42
     - 0.737
     - 4.62
     - 0.48 V
   * - fast_hot
     - 0
     - 28.2
     - 44.4
     - 61.71
     - 114.06
     - 0.457
     - 0.389
     - 0.852
     - 1.80
     - 0.48 V
   * - fast_hot
     - 1
     - 86.2
     - 173.5
     - 61.71
     - 114.06
     - 1.398
     - 1.521
     - 1.089
     - 2.30
     - 0.42 V

The load stays between 27.2 and 173.5 uA. At activity 0 the 0.48 V setpoint is cheaper per cycle
by 33 % at typ, 39 % at slow_cold and 14.8 % at fast_hot, while it draws 1.8 to 3.8 times the
power. At activity 1 the two setpoints are 19 % (typ) and 26 % (slow_cold) apart in favour of
0.48 V, and at fast_hot 0.48 V costs 8.9 % more per cycle than 0.42 V. The replica's frequencies match the table in
"Replica frequency and prescaler" to within 0.2 %, so the tile's clock load does not slow it.

Ranking in the whole bench
--------------------------

A rank output stuck at either level must fail one of the two rows at every corner, so the
expected rank must differ between the activities. The bench runs its setpoints in this order:

.. list-table::
   :header-rows: 1

   * - Corner
     - Activity 0
     - Activity 1
   * - typ
     - 0.42 then 0.48 V, rank 1
     - 0.48 then 0.42 V, rank 0
   * - slow_cold
     - 0.42 then 0.48 V, rank 1
     - 0.48 then 0.42 V, rank 0
   * - fast_hot
     - 0.42 then 0.48 V, rank 1
     - 0.42 then 0.48 V, rank 0

A controller that ranked the window energy alone fails activity 0 at every corner, and one that
ranked by the replica count alone fails activity 1 at fast_hot.

Timing margin
-------------

The replica period must stay at least 1.1 times the tile's register path. With ``--timing`` the
script runs the tile alone, with ``act`` high, from a pulse clock at 1.1 times the replica
frequency it has just measured at each corner and setpoint. It samples both flops at the start
of each rising clock edge and counts the cycles in which the first did not toggle or the second
did not take the first's old value. Over 24 cycles no cycle was missed at any corner at 0.42 or
0.48 V. With the clock four times faster than the replica (typ, 0.42 V) it counted 28 misses, so
the check does see a path that is too slow.

Capacitance on vdd
------------------

The idle devices put capacitance on vdd as well as leakage. Ramping vdd by 10 mV at 0.42 V with
the clock stopped gives 1.06 nF for the tile at slow_cold, 76 pF at typ and 9 pF at fast_hot, so
at slow_cold the tile doubles the 1 nF decap that the whole bench places. The switched charge is
also large there. By its capacitance the grid takes about 20 pC from the decap in one edge every
replica cycle, which is about 20 mV on 1 nF. Neither was run in the whole bench yet.
