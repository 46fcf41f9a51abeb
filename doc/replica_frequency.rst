Replica frequency and prescaler
===============================

The replica (``spice/replica.sp``) is a three-stage ring of an ``sg13g2_xor2_1``, an
``sg13g2_mux2_1`` and an ``sg13g2_inv_1``, the same gates that sit between the flops of the
tile pipeline, with 8 fF of ``cparasitic`` wire load on each ring node. An ``sg13g2_buf_4``
drives ``tile_clk``. The ring has no enable and starts by itself as vdd rises.

Frequency against vdd
---------------------

The table was made by ``sweeps/replica_freq.sp``, which loads the ring with 20 fF on
``tile_clk`` (the prescaler's clock pin and the tile clock tree's input) and ramps vdd from
0 in 20 ns. Each figure is the mean over five periods after start-up. The slow_cold point at
0.40 V needs the 40 us run of the current deck, because the ring takes about 6 us to start
there.

.. list-table:: Replica frequency (MHz)
   :header-rows: 1

   * - Corner
     - 0.40 V
     - 0.42 V
     - 0.45 V
     - 0.48 V
     - 0.50 V
   * - typ
     - 5.80
     - 8.91
     - 16.1
     - 27.1
     - 36.9
   * - slow_cold
     - 0.366
     - 0.660
     - 1.58
     - 3.62
     - 6.07
   * - fast_hot
     - 48.5
     - 61.7
     - 85.4
     - 114
     - 135

The spread from slow_cold at 0.40 V to fast_hot at 0.50 V is about 370 times. At
slow_cold and 0.40 V the ring is slow to leave its balanced point, because the loop gain
there is low in deep subthreshold.

Choice of P
-----------

We use P = 2, a single toggling flop in front of the Gray counter. The controller reads the
Gray count every clk16 cycle (62.5 ns) and needs fewer than 8 counts a read, so the replica
must stay below P x 128 MHz, which is 256 MHz with P = 2. At fast_hot and 0.50 V the ring
runs at 135 MHz, or 4.2 counts a read, so nearly a factor of 2 is left.

P also sets how often the count moves, and the controller opens and closes its windows on
counted edges. At slow_cold and 0.42 V the ring runs at 0.66 MHz. With P = 4 the count would
move only every 6.1 us, so a window could wait up to 6.1 us to open and stretch to 12.1 us,
which made the whole-top run at slow_cold too long for CI. With P = 2 the count moves every
3.0 us there, and every 5.5 us at 0.40 V.

The price is twice the toggle rate in the Gray register and the four level shifters, about
2 uW more at fast_hot and 0.50 V. For scale, ``signoff sim signoff/wurmep.toml level_shift
--corner fast_hot --samples 0`` gives 1.60 uW for the four shifters with P = 2 and the
replica at 48.5 MHz (vdd at 0.40 V). At the same energy per edge, 135 MHz would take about
4.5 uW with P = 2 against 2.2 uW with P = 4. The same command gives 0.264 uW at typ and
0.074 uW at slow_cold.

Timing margin
-------------

The ring's loads were set so that the tile pipeline (``benches/tile_pipeline.sp``) still
works when it is clocked 1.1 times faster than the replica. The check clocks the pipeline
from a pulse source at the replica period divided by 1.1 and requires every flop to toggle
on every cycle. With 3 fF per node (20 MHz at typ 0.45 V) the hold mux path failed this
check at typ, because the flop's setup time at 0.45 V is close to its clock-to-Q delay.
With 8 fF it passes at every point we ran (below). The points at 0.42 and 0.48 V were not run.

.. list-table:: Pipeline at 1.1 x the replica frequency
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Result
   * - typ
     - 0.40
     - every flop toggles on every cycle
   * - typ
     - 0.45
     - every flop toggles on every cycle
   * - typ
     - 0.50
     - every flop toggles on every cycle
   * - slow_cold
     - 0.40
     - every flop toggles on every cycle
   * - slow_cold
     - 0.45
     - every flop toggles on every cycle
   * - slow_cold
     - 0.50
     - every flop toggles on every cycle
   * - fast_hot
     - 0.40
     - every flop toggles on every cycle
   * - fast_hot
     - 0.50
     - every flop toggles on every cycle
