The whole bench's 0.42 V windows were marked at slow_cold
=========================================================

**Seen in** the CI run of the commit that moved the benches to gear (schematic, nominal), and in
every CI run since up to the commit "Resize the comparator for offset, ...": at slow_cold the
0.42 V window opened only at the settle time-out at both activities and was marked, so the whole
bench gave no figure there and function, rank_low and rank_high missed at that corner.

**Cause.** At slow_cold the replica runs at about 0.64 MHz at 0.42 V, and each edge of the tile's
clock grid (67 pF) pulls vdd down by 10 to 16 mV once a replica cycle. In the CI waveform N climbed
from 1 to 4 units after each edge and then rested at 0 for about 13 cycles. Both runs of equal
decisions were longer than eight, so the half-unit step fired in every replica cycle and the
settle rule (four reversals, then sixteen cycles without a coarse step) never held. The same law
had a second fault (review case F1): after a move from 0.41 to 0.45 V at slow_cold and 30 uA it
could fall into a self-sustained cycle of 14 decisions each way with coarse steps in both halves.
A rule that simply stopped marking time-out windows would have let that cycle rank unmarked.

We reproduced both in the cycle-level iteration (``wurmep/loop.py``), which now carries the RTL's
law and settle counters exactly and a tile load (the tile's static current, the rest of its charge
from "Tile pipeline load" as a 30 ns pulse once a replica cycle, and its capacitance beside the
decap). Under the slow_cold tile the runs were 12 to 15 decisions and every window opened at the
time-out. F1 appeared with two cycles of delay, not with one. The two cycles gave the same runs and
the same climb of N_int, so no rule that sees only decisions and coarse steps could tell them apart.

**Fix.** The law was changed so that the two cycles differ. A run of six +1 decisions moves N_int
half a unit a decision. A run of six -1 decisions takes an eighth of N_int a decision, at least one
and at most three quarters. Under the tile N_int mostly stays below 4 units, where the descent is a
quarter step, so the forced cycle takes its coarse steps upward only, while a self-sustained cycle
needs them both ways. The quiet count of the settle rule now restarts only at a coarse step against
the direction of the one before it. In the iteration, worst over typ, slow_cold and fast_hot with
one and two cycles of delay:

.. list-table::
   :header-rows: 1

   * - Figure
     - Law before
     - This law
   * - setpoint moves (1 to 8 codes both ways, 20 to 200 uA) still cycling after 20 us, of 192
     - 1 (F1)
     - 0
   * - tile cases whose window opened at the time-out, of 48
     - 8
     - 0
   * - mean error under the tile at 0.42 / 0.48 V
     - 2.79 / 1.22 mV
     - 1.30 / 0.79 mV
   * - load step 20 to 100 uA, undershoot / recovery
     - 35.9 mV / 1.34 us
     - 34.3 mV / 1.28 us
   * - release 200 to 20 uA, overshoot / recovery
     - 67.6 mV / 4.36 us
     - 64.8 mV / 3.74 us

The ripple at 200 uA was the same, and the longest run of -1 decisions there is 5, so the descent
never fires in that limit cycle. ``tests/test_loop.py`` holds these cases and checks the RTL against
the iteration's law over 906 decisions (``tests/law_tb.sv``).

On transistors (``signoff sim signoff/wurmep.toml whole --corner slow_cold --at activity=A``, a copy
of this commit's tree, schematic, nominal) both windows opened unmarked. The mean errors were -1.06
and -1.48 mV at activities 0 and 1, and the controller ranked 0.821 and 1.115 against 0.868 and
1.129 simulated (with the whole-cycle energy of the failure note "The whole bench's energy per
cycle took a partial replica cycle"). The CI run of the commit "Give the crossed corners on the
resized comparator, ..." (``bash .ci/run`` on a fresh clone) gave the same figures there, opened
every window of the six whole runs unmarked and met function, rank_low and rank_high at all three
corners.

**Laws tried,** with the iteration's worst figures (cycles after moves, marked tile windows, tile
error at 0.42 / 0.48 V in mV, release overshoot in mV):

- coarse quarters of a run taken back at the reversal: 0, 7, 3.68 / 1.22, 67.6
- half of them taken back: 0, 7, 3.26 / 0.79, 67.6
- coarse after 10 or 12 equal decisions: 0, 6 or 0, 3.18 or 3.89 / 1.22, 70.3 or 72.8
- coarse after 16 with a growing proportional term: 0, 0, 4.95 to 5.67 / 1.22 to 1.36, 52.5 to 58.1
- a whole unit a decision after six -1: 15, 15, 4.59 / 8.21, 59.3
- half or three quarters of a unit after six or eight +1, quarter steps down: 0, 1, 1.25 to 4.21 /
  1.22, 78.5
- an eighth of N_int after six -1 without a limit: 4, 0, 1.30 / 1.22, 64.8
- an eighth after six -1, at most three quarters (taken): 0, 0, 1.30 / 0.79, 64.8
- the law taken with the settle rule before: 0, 1, 1.07 / 0.79, 64.8

**Still open.** The release misses the plan's aim of 40 mV and 2 us in the iteration (49 to 65 mV,
2.7 to 3.7 us). With three cycles of delay, outside the loop's design, the law falls into a cycle
with coarse steps upward only at 20 and 30 uA, in which the settle rule holds. Both are expected
failures in ``tests/test_loop.py``. With a 10 ns tile pulse instead of 30 ns the iteration's worst
mean error at 0.42 V is 2.21 mV, over the rank budget's 2 mV.
