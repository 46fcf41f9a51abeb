The whole bench's 0.42 V windows were marked at slow_cold
=========================================================

**Seen in** the CI run of the commit that moved the benches to gear (schematic, nominal): at
slow_cold the 0.42 V window was marked at both activities, so the whole bench gave no figure there
and function, rank_low and rank_high missed at that corner. The mean errors in the windows were
-1.66 and -1.81 mV, and at activity 0 the controller ranked as the simulation did (0.824 against
0.838). At typ and fast_hot no window was marked.

**What the run shows.** The window opened 11.4 us into the run at activity 0, and about 10 us after
the code moved at activity 1, which is the settle time-out of eight REFCLK periods, so it was marked
as opened by the time-out. Inside it vdd swung by about 20 mV at the replica's 0.64 MHz (0.4145 V
at each rising edge of tile_clk, 0.4252 V at each falling edge), because the tile's clock grid,
67 pF at slow_cold, moves vdd by about 10 mV at every edge. The loop then most likely runs eight
equal decisions after most edges, so the settle rule (four reversals, then sixteen cycles without a
coarse step) never held; this was not traced decision by decision. The window held 6 replica cycles
at activity 0, so the ranking there rests on very few counts as well.

**Fix.** Not made yet. Either the tile's load at slow_cold takes less charge in one edge (a grid
split into smaller, staggered parts, or more of its load as leakage), or the settle rule tolerates
coarse steps that the load's own edges cause. The rows stay in ``signoff/pending`` until then.
