The whole bench's energy per cycle took a partial replica cycle
===============================================================

**Seen in** the first whole run at slow_cold whose 0.42 V window opened unmarked (activity 0, a copy
of the tree of the commit that changed the loop law, schematic, nominal). The bench gave 18,695 fJ
a replica cycle at 0.42 V and 18,051 fJ at 0.48 V, 3.4 % apart and inside the 5 % band, so the rank
row held whatever the controller reported. The controller's ratio was 0.821, and "Tile pipeline
load" gives 0.48 V about 15 % cheaper at that corner and activity.

**Cause.** The bench integrated the array's input energy over the window's own span and divided it
by the rising edges of tile_clk inside that span. The window's ends snap to Gray moves read two
clk16 cycles late, so the span is not a whole number of replica cycles. At slow_cold and 0.42 V
the window holds only six, and the count came out at seven (the controller's N_clk was 6), so the
energy per cycle was 1/7 low.

**Fix.** ``measure.energy_per_cycle`` integrates from the first rising edge of tile_clk in the
window to the last and divides by the whole cycles between them. Its tests put a window that ends
between an edge and the tile's current pulse on a pulsed load, which the old count got 17 % wrong.
The same whole runs, post-processed again, give 21,191 and 18,392 fJ (ratio 0.868) at activity 0
and 1.129 at activity 1, against the controller's 0.821 and 1.115, so both rank rows bind at
slow_cold. At typ and fast_hot the windows hold far more cycles (the replica runs at 5.8 MHz at
typ even at 0.40 V, so 46 or more in a window), and one cycle is worth about 2 % or less there.
