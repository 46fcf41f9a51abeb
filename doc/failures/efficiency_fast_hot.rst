Efficiency at fast_hot below 52 %
=================================

**Seen in** the regulation bench at fast_hot and 0.45 V, run outside CI. With the bench's present
measure (failure note "The regulation bench's efficiency left out the decap"), copies of the
signoff runs cut at the end of the 150 uA plateau gave 51.53 % nominal and 50.27, 50.54 and 51.10 %
in the three mismatch samples, where the specification asks for 52 %. The same measure gave 60.21 to
61.85 % at typ and 67.34 to 67.58 % at slow_cold.

**What is known.** A lossless 2:1 array would draw Vin I / 2 = 99 uW at 1.32 V. A copy of the
nominal run with each block's vin split out through its own 0 V source (run outside the repository,
cut at the end of the 150 uA plateau) gives, at fast_hot and then at typ, in uW:

.. list-table:: power from vin and vref at 0.45 V and 150 uA, nominal, schematic
   :header-rows: 1

   * - Block
     - typ
     - fast_hot
     - plan's budget at fast_hot
   * - sc_array
     - 89.72
     - 100.17
     - 99.0 (lossless)
   * - phase_gen
     - 9.07
     - 14.95
     - 9.6 with the drivers and lines
   * - sc_driver, six instances
     - 5.63
     - 5.98
     -
   * - clock input buffer
     - 0.72
     - 1.29
     -
   * - comparator
     - 2.87
     - 4.61
     - 2.7 with the ladder
   * - ladder (vref)
     - 0.64
     - 0.71
     -
   * - level shifters
     - 0.33
     - 1.64
     - 9.0 with the counter and ring
   * - total
     - 108.98
     - 129.37
     - 121.3

The replica, its counter and the drivers' vdd pins draw from vdd, so they load the converter
rather than vin. The phase generator and its clock buffer take 16.2 uW at fast_hot against 9.8 at
typ, more than the square of vin (1.21 times) explains, and with the drivers they are 12.6 uW over
the 9.6 uW that the plan gave them. The comparator and ladder take 5.3 uW against 2.7.

**Fix.** Not made yet. The phase generator is the place to look first: its gates, the six enable
latches and the group gating at 1.32 V and 85 C. About 4.3 uW less input power would bring the
worst sample to 52 %. The row stays in ``signoff/pending``.
