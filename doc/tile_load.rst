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
     - ``idle_gates`` off NMOS from vdd to ground, each 20 um wide in two 10 um fingers and
       ``idle_length`` long, leakage only.

The tile has 100 PSP devices: 64 in the flops, 22 in the xor2 and mux2, 4 in the two
``inv_4`` cells and 10 device instances. The earlier tile had 174.

Three effects set the ranking. The switched charge of a wire rises as vdd, 1.143 times from 0.42
to 0.48 V. The leakage of the idle NMOS rises only 1.04 to 1.05 times, but the replica runs 3.0
times faster at 0.48 V at typ, 5.5 times at slow_cold and 1.85 times at fast_hot, so the leakage
charge per cycle falls by that much. The charge of a gate load near threshold rises faster than
vdd (1.20 times at ff and 85 C for the data gates). So an idle tile is cheaper per cycle at
0.48 V at every corner, while it draws more power there. A busy tile can be cheaper at 0.42 V
only at fast_hot, where the replica's frequency rises least, and the data load is a gate load to
help it.

Values per corner
-----------------

The deck knows the corner only by Vin (the parameter ``vdd``), so every value is a conditional
on it. The switched capacitance follows the replica frequency, which spreads over 100 times
between corners. The leakage at 0.42 V is 18 uA at typ and 14 uA at fast_hot. At slow_cold it is
8 uA, the least that keeps 0.48 V about 15 % cheaper at activity 0, because there the idle devices
cost 23 pF on vdd for every microampere (see "Capacitance on vdd").

.. list-table::
   :header-rows: 1

   * - Parameter
     - slow_cold (1.08 V)
     - typ (1.20 V)
     - fast_hot (1.32 V)
   * - ``grid_drive`` (units)
     - 24
     - 4
     - 1
   * - ``grid_wire``
     - 67 pF
     - 2.5 pF
     - 0.05 pF
   * - ``data_drive`` (units)
     - 8
     - 4
     - 2
   * - ``data_gates``
     - 37
     - 7
     - 5
   * - ``idle_gates``
     - 13,700
     - 1,930
     - 46
   * - ``idle_length``
     - 2 um
     - 1 um
     - 0.7 um
   * - ``driver_length``
     - 0.3 um
     - 0.13 um
     - 0.13 um

At slow_cold the drivers are 0.3 um long, because at minimum length the grid fell only to
0.28 V (failure note "Tile clock grid does not swing at slow_cold with minimum-length drivers").
With the values above it swings from rail to rail at 0.42 and 0.48 V there. This was checked
with the tile alone on a pulse clock at the replica's period, in a deck kept outside the
repository.

Idle devices
------------

The idle devices are chosen for the most leakage per femtofarad they put on vdd. Their
capacitance is the gate-drain overlap and the drain junction, about 0.67 fF per um of width
whatever the length. Their leakage per um depends strongly on the geometry. The kit's NMOS
leaks far less at short channels, where its threshold is higher, and more in wide fingers.
``python3 sweeps/tile_load.py --idle-device`` sweeps one off ``sg13_lv_nmos`` (gate, source and
bulk at ground, drain at 0.42 V, junction areas as the kit computes them) at each corner. The
leakage per um of width with 10 um fingers is:

.. list-table::
   :header-rows: 1

   * - L (um)
     - slow_cold (pA/um)
     - typ (pA/um)
     - fast_hot (pA/um)
   * - 0.13
     - 0.30
     - 30
     - 1,750
   * - 0.3
     - 6.5
     - 236
     - 10,800
   * - 0.7
     - 20.5
     - 456
     - 15,400
   * - 1
     - 25.0
     - 478
     - 14,400
   * - 2
     - 29.0
     - 434
     - 10,800
   * - 3
     - 29.0
     - 382
     - 8,530

So ``idle_length`` is 2 um at slow_cold, 1 um at typ and 0.7 um at fast_hot. At minimum length
the devices would need 100 times the width at slow_cold. With 2 um fingers, as in the previous
tile, the same run gives 10.2 pA/um at slow_cold and L = 2 um, 2.8 times less than 10 um
fingers, and 10 um is the widest finger the kit's model covers. The leakage rises 1.04
(slow_cold) to 1.05 times (typ, fast_hot) from 0.42 to 0.48 V at the chosen lengths, so the
devices keep the ranking that the previous tile had. The figures are for one device at the
kit's nominal models.

Results
-------

The table was made by ``python3 sweeps/tile_load.py --timing``, run from the repository's root. It
runs ``sweeps/tile_load.sp`` directly in ngspice with the kit's corner sections (mos, res and cap
as in the sign-off corners) on a fixed vdd source, with the replica, the replica counter, the four
level shifters (vin at the corner's Vin) and the tile. The ring and the counter start running, as
in the level_shift bench. Each figure is taken over ten whole replica periods after three periods
of start-up: the mean current from the vdd source, the replica frequency and the charge per
replica cycle. All figures are from the schematic at nominal models. They were made with the earlier replica
counter of kit flip-flops. The counter of our own flip-flops that replaced it draws less (at
0.45 V about 0.2 uA against 0.77 uA at typ and 1.2 uA against 4.3 uA at fast_hot, by the counter
bench at 1.1 times the replica's frequency), so the currents below run up to about 3 uA high at
fast_hot, and the table was not made again.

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
     - 62.1
     - 8.900
     - 27.09
     - 3.432
     - 2.292
     - 0.668
     - 2.32
     - 0.48 V
   * - typ
     - 1
     - 41.3
     - 102.5
     - 8.900
     - 27.09
     - 4.643
     - 3.784
     - 0.815
     - 2.84
     - 0.48 V
   * - slow_cold
     - 0
     - 25.6
     - 119.6
     - 0.660
     - 3.621
     - 38.83
     - 33.02
     - 0.851
     - 5.33
     - 0.48 V
   * - slow_cold
     - 1
     - 28.8
     - 142.2
     - 0.660
     - 3.621
     - 43.71
     - 39.27
     - 0.898
     - 5.63
     - 0.48 V
   * - fast_hot
     - 0
     - 28.3
     - 44.7
     - 61.71
     - 114.06
     - 0.459
     - 0.392
     - 0.854
     - 1.80
     - 0.48 V
   * - fast_hot
     - 1
     - 86.4
     - 173.8
     - 61.71
     - 114.06
     - 1.400
     - 1.524
     - 1.089
     - 2.30
     - 0.42 V

The load stays between 25.6 and 173.8 uA. At activity 0 the 0.48 V setpoint is cheaper per cycle
by 33 % at typ, 14.9 % at slow_cold and 14.6 % at fast_hot, while it draws 1.8 to 5.3 times the
power. At activity 1 the two setpoints are 18.5 % (typ) and 10.2 % (slow_cold) apart in favour of
0.48 V, and at fast_hot 0.48 V costs 8.9 % more per cycle than 0.42 V. The replica's frequencies
match the table in "Replica frequency and prescaler" to within 0.2 %, so the tile's clock load
does not slow it.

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

The tile's capacitance on vdd adds to the 1 nF decap that the whole bench places, so it changes
the converter's loop and the energy bookkeeping. ``python3 sweeps/tile_load.py --capacitance``
measures it on the tile alone, with ``act`` low and the clock held low or high. After an
operating point it runs an AC analysis of the vdd source at 10 kHz and takes the capacitance
from the imaginary part of its current, so the leakage, which is real, drops out. The figures
are from the schematic at nominal models:

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Clock low (pF)
     - Clock high (pF)
     - Idle devices alone (pF)
     - Static current (uA)
   * - slow_cold
     - 0.42
     - 289.5
     - 185.7
     - 184
     - 7.95
   * - slow_cold
     - 0.48
     - 290.1
     - 184.0
     - 184
     - 8.30
   * - typ
     - 0.42
     - 37.3
     - 26.2
     - 25.8
     - 18.47
   * - typ
     - 0.48
     - 37.3
     - 26.0
     - 25.8
     - 19.42
   * - fast_hot
     - 0.42
     - 7.3
     - 7.3
     - 0.6
     - 14.36
   * - fast_hot
     - 0.48
     - 7.5
     - 0.9
     - 0.6
     - 15.13

The idle devices alone are ``idle_gates`` times the 13.4 fF of one device from the
``--idle-device`` run. With the clock low the grid rests high, so its wire hangs on vdd through the
drivers' PMOS. The data bus rests at whichever level the flops settled in the operating point, and
where it is high the data gates hang on vdd too (fast_hot at 0.42 V with the clock high). The
larger of the two columns is therefore the worst case. Before this change the idle logic was
150,000 devices of 10 um by 2 um in 2 um fingers. The same decks, pointed at that tile (commit
62140a5), gave 1.10 nF at slow_cold with the clock low, 76 pF at typ and 8.3 pF at fast_hot
(failure note "Tile idle logic puts a nanofarad on vdd at slow_cold").

At typ and fast_hot the tile stays under 40 pF. At slow_cold it is 290 pF, which is more than
the 100 pF we aimed for, and the rules of the tile do not allow much less. With the switched
charge rising 1.15 times from 0.42 to 0.48 V and the leakage charge falling 5.3 times, the
leakage must be at least 26 % of the charge per cycle at 0.42 V to make 0.48 V 10 % cheaper, and
31 % for the 15 % we keep. At 25 uA of load that is 7.7 uA, or 180 pF of idle devices, and even
at the limits of 20 uA and 10 % it is 5.2 uA, or 120 pF, before the grid's 67 pF. The grid
wire is the cheaper way to hold the load up, 3.6 pF per microampere against 23 pF for leakage.

The switched charge is also large at slow_cold. By its capacitance the grid takes about 28 pC
from the decap in one edge every replica cycle, which is about 28 mV on 1 nF at 0.42 V. Neither the
capacitance nor this step was run in the whole bench yet.
