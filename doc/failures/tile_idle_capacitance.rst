Tile idle logic puts a nanofarad on vdd at slow_cold
====================================================

**Seen in** the tile of commit 62140a5. Its idle logic was 150,000 off NMOS of 10 um by 2 um (2 um
fingers) from vdd to ground at slow_cold. A deck kept outside the repository, which ramped vdd by
10 mV with the clock stopped, gave 1.06 nF for the tile there, 76 pF at typ and 9 pF at fast_hot.
The decks of ``python3 sweeps/tile_load.py --capacitance``, pointed at that tile, gave 1.10 nF at
slow_cold with the clock low. That doubles the 1 nF decap of the whole bench at that corner, which
changes the converter's loop and the energy bookkeeping.

**Cause.** The tile needs several microamperes of leakage at slow_cold (15 uA in that tile) so that
0.48 V is cheaper per replica cycle at activity 0. At ss and 0 C the kit's NMOS with 2 um fingers
leaks only 10 pA per um of width, while every um puts 0.65 fF of overlap and junction capacitance
on vdd. Shorter channels do not help in this kit. Its threshold is higher at short L, and at 0.13
um the device leaks 0.13 pA/um, 80 times less than at 2 um (``python3 sweeps/tile_load.py
--idle-device``).

**Fix.** The idle devices now use 10 um fingers, the widest the kit's model covers, which leak 2.8
times more per um at the same capacitance per um, at the length that leaks most per um at each
corner (2 um at slow_cold, 1 um at typ, 0.7 um at fast_hot). At slow_cold the leakage was also cut
from 15 to 8 uA, and the grid wire was raised from 45 to 67 pF to hold the load at 25 uA. The
tile's capacitance on vdd is now 290 pF at slow_cold with the clock low (184 pF of it in the idle
devices), 37 pF at typ and 7.5 pF at fast_hot, from the schematic at nominal models. That is still
above the 100 pF aimed for at slow_cold. The rules of the tile need at least 5 uA of leakage there,
which is 120 pF with the best idle device the model covers (see "Capacitance on vdd" in "Tile
pipeline load"). The whole bench has not been run with this tile yet.
