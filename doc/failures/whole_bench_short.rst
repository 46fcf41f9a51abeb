The whole bench ended before its second window closed
=====================================================

**Seen in** the first two runs of the whole bench at typ that reached their end (24 us, activities
0 and 1). Both were hand-made copies of signoff's run folders with a 0.25 ns step limit added,
because the benches' own settings had stopped with "timestep too small" before (failure note
"Solver stalls where a slow, high-gain trip fires the ph1 chain"). The post-processing gave no
figure: "2 windows opened and 1 closed, two of each are needed".

**Cause.** The second window opened 4.9 us (activity 0) and 3.9 us (activity 1) after the code
moved at 12.5 us, at 17.44 and 16.44 us, and an 8 us window then closes at about 25.5 and 24.5 us.
The run length of 24 us had been set from the plan's estimate of about 25 us with no run to check
it. A second fault sat behind the first: ``.meas tran decap param=1n`` prints "failed" in ngspice
45, which needs the value quoted, so the post-processing would have stopped on the missing decap
value even in a run long enough.

**Fix.** The bench stops itself when ranked rises after the second window (``stop when`` in its
control block), and tstop, now 27 us (33 us at slow_cold, where each end of the window can wait
another 0.55 us for a Gray move at 0.48 V), only bounds a run that never ranks. A run of signoff's
level_shift bench with such a stop added showed that signoff takes an interrupted run and its
figures as usual. The decap measure is quoted.

**What the two runs showed** up to 24 us, before the fix (typ, schematic, nominal, 0.25 ns step
limit, not the benches' settings):

.. list-table::
   :header-rows: 1

   * - Activity
     - First window, 0.42 V
     - Second window, 0.48 V, to 24 us
     - Replica cycles in the first window
     - Array input energy a replica cycle
     - Run
   * - 0
     - mean error -0.51 mV, -1.03 mV at opening
     - mean error -0.66 mV over 6.6 us, -1.58 mV at opening
     - 70 by the controller, 69 counted
     - 830 fJ at 0.42 V
     - 141,791 points, 591,307 iterations, 9,522 s
   * - 1
     - mean error -0.93 mV, -1.30 mV at opening
     - mean error -1.66 mV over 7.6 us, -2.74 mV at opening
     - 70 by the controller, 70 counted
     - 3,819 fJ at 0.42 V
     - 148,241 points, 631,171 iterations, 10,030 s

The enables at the drivers formed the controller's thermometer code in every clk16 cycle of both
runs. Neither run stopped. Both ran with up to ten other runs on the eight cores.
