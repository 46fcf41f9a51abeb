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
``level_shift`` at the corner, at ``vtile=0.40`` and ``vtile=0.45``. The comparator's own bench,
``comparator_offset`` (the DAC at code 10 and the comparator), is not in ``make crossed``. It ran
with the same command at every crossed corner, and with ``--samples 16`` at sf_cold_high.

``benches/power_stage.sp`` carries the benches' own options (gear, reltol 2e-3, abstol 1e-10,
vntol 1e-5, rshunt 1e12, KLU). It has no XSPICE device, so trtol stays at 7. ``tools/slice_runs.py``
drops the line and sets its own.

Every figure below comes from the schematic at the corner's nominal models, without mismatch
except where a row says so, on the circuit of the commit "Resize the comparator for offset, ...".
The overhead runs hold the controller of that commit, whose regulation law has changed since
(failure note "The whole bench's 0.42 V windows were marked at slow_cold"); no other bench here
holds the controller. Three runs went side by side, one thread each, beside up to five other runs
on the eight cores, so the run times are only a guide.

Results
-------

No block stopped working at a crossed corner, no run stopped, and every block met its target
there. The no-load input power rises above the 12 uW that the specification sets at typ at every
ff and sf corner (below).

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
     - 16
   * - ss_hot_low
     - 300 ns
     - 3.60
     - 19
     - 0
     - 0.126
     - 13
   * - ff_cold_high
     - 68 ns
     - 15.6
     - 19
     - 0
     - 0.631
     - 15
   * - ff_hot_low
     - 22 ns
     - 48.5
     - 19
     - 0
     - 0.865
     - 13
   * - ss_cold_low_rc_fast
     - 2.9 us
     - 0.342
     - 17
     - 0
     - 0.063
     - 15
   * - ff_hot_high_rc_slow
     - 20.6 ns
     - 51.8
     - 19
     - 0
     - 1.67
     - 13
   * - sf_cold_high
     - 560 ns
     - 1.90
     - 18
     - 0
     - 0.220
     - 14

At sf_cold_high and a 500 ns period (3.1 ns maximum step) ngspice once ended with "Timestep too
small" at 16.91 us, at the replica's tie-low output (node ``xrep.low``), and the period of 560 ns
in the make target went to its end.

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
     - 85
   * - ss_hot_low
     - 10.9
     - 0
     - 16
     - 127
     - 53
   * - ff_cold_high
     - 40.4
     - 0
     - 16
     - 503
     - 78
   * - ff_hot_low
     - 94.0
     - 0
     - 16
     - 1,190
     - 78
   * - ss_cold_low_rc_fast
     - 1.62
     - 0
     - 16
     - 19.6
     - 65
   * - ff_hot_high_rc_slow
     - 100
     - 0
     - 16
     - 1,212
     - 59
   * - sf_cold_high
     - 7.80
     - 0
     - 16
     - 93.8
     - 65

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
     - Run time (s)
   * - ss_cold_high
     - 0.0005
     - 0.030
     - 2.75
     - 190
   * - ss_hot_low
     - 0.0002
     - 0.038
     - 3.35
     - 163
   * - ff_cold_high
     - 0.0001
     - 0.017
     - 2.05
     - 179
   * - ff_hot_low
     - 0.00003
     - 0.024
     - 2.35
     - 172
   * - ss_cold_low_rc_fast
     - 0.0002
     - 0.029
     - 3.25
     - 152
   * - ff_hot_high_rc_slow
     - 0.00003
     - 0.020
     - 2.35
     - 159
   * - sf_cold_high
     - 0.0002
     - 0.016
     - 2.25
     - 166

The least margin over the flops' clock-to-Q is about 1.6 ns (ff_cold_high, 2.05 against at most
0.49 ns). The ph1 shortfall stays under 0.04 ns at every crossing. On the circuit before the
comparator-clock trip changed, a disable edge 3.15 ns after clk16 had cut a ph1 by 0.93 ns at
ss_cold_low_rc_fast, where it is now 0.029 ns. Which change removed it was not traced.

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
   * - ss_cold_high
     - 1.32
     - 0.5814
     - 4.878
     - 120
   * - ss_hot_low
     - 1.08
     - 0.4605
     - 4.843
     - 112
   * - ff_cold_high
     - 1.32
     - 0.5958
     - 4.910
     - 116
   * - ff_hot_low
     - 1.08
     - 0.4753
     - 4.877
     - 106
   * - ss_cold_low_rc_fast
     - 1.08
     - 0.4736
     - 4.870
     - 108
   * - ff_hot_high_rc_slow
     - 1.32
     - 0.5816
     - 4.891
     - 108
   * - sf_cold_high
     - 1.32
     - 0.5892
     - 4.895
     - 110

The least headroom is at low Vin with the slow models, and heat does not make it worse:
ss_hot_low holds 0.4605 V, the same as the locked slow_cold corner (0.4604 V). The larger unit
capacitor of cap wcs lifts vdd by 13 mV at ss and 1.08 V (ss_cold_low_rc_fast). For scale, a
lossless 2:1 array would draw 4.69 pC a cycle at 150 uA.

Comparator
~~~~~~~~~~

``comparator_offset``, code 10 (0.45 V). The trip is vdd at the decision that turns over on a
ramp of 1 mV a comparator cycle, up and then down, and the offset is the mean of the two trips
against the code's voltage, so it holds the DAC's error and is resolved to about 0.5 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Trips up, down (mV)
     - DAC error (mV)
     - Comparator (uW)
     - Run time (s)
   * - ss_cold_high
     - 0.0
     - +0.72, -0.72
     - -0.15
     - 2.93
     - 64
   * - ss_hot_low
     - 0.0
     - +0.78, -0.78
     - -0.15
     - 1.60
     - 63
   * - ff_cold_high
     - 0.0
     - +0.70, -0.70
     - 0.0
     - 3.61
     - 60
   * - ff_hot_low
     - 0.0
     - +0.74, -0.74
     - -0.15
     - 2.20
     - 56
   * - ss_cold_low_rc_fast
     - 0.0
     - +0.77, -0.78
     - -0.29
     - 1.51
     - 55
   * - ff_hot_high_rc_slow
     - +1.00
     - +1.71, +0.29
     - +0.78
     - 3.85
     - 57
   * - sf_cold_high
     - 0.0
     - +0.71, -0.71
     - -0.22
     - 3.28
     - 52

With 16 mismatch samples at sf_cold_high, where the PMOS input pair is fast against a slow NMOS
latch, the offset spread with a sigma of 1.51 mV from -3.50 to +2.00 mV, and the comparator drew
3.25 to 3.31 uW (880 s for the 16 runs). That is inside the spread of the locked corners (sigma
1.14 to 1.99 mV, "Blocks, outside CI" in the README).

Overhead
~~~~~~~~

``overhead``, no load, setpoint 0.45 V. The targets are a mean vdd within 15 mV of 0.45 V and,
at typ only, at most 12 uW (10.28 uW in CI).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean vdd (V)
     - Input power (uW)
     - Run time (s)
   * - ss_cold_high
     - 0.4510
     - 11.45
     - 200
   * - ss_hot_low
     - 0.4502
     - 7.52
     - 225
   * - ff_cold_high
     - 0.4512
     - 16.61
     - 261
   * - ff_hot_low
     - 0.4501
     - 13.65
     - 290
   * - ss_cold_low_rc_fast
     - 0.4497
     - 7.16
     - 195
   * - ff_hot_high_rc_slow
     - 0.4514
     - 21.46
     - 295
   * - sf_cold_high
     - 0.4505
     - 12.33
     - 208

The mean vdd held the setpoint at every corner, within 1.5 mV. The power rises with Vin and with
the ff models, and at every ff and sf corner it is above the 12 uW that holds at typ, so
``signoff sim`` prints the overhead row as missed there, because ``--corner`` replaces the row's own
corner list. Before the comparator-clock trip, the clock input buffer and the comparator changed,
the same crossings drew 14.4 to 24.6 uW at ff and sf. The locked fast_hot corner has no overhead
figure from CI.

Open points
-----------

None of the runs calls for another corner in sign-off. The no-load power at the ff and sf
crossings (12.3 to 21.5 uW) is the same overhead that keeps the efficiency at fast_hot near 52 %
(failure note "Efficiency at fast_hot below 52 %"), and it does not fall with the load.
