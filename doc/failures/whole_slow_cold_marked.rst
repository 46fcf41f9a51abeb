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

**The decisions in the window.** Read from the waveform of the CI run at activity 0 (enables and
vdd once a clk16 cycle), the loop is in a cycle forced by the tile. vdd falls from 0.421 to
0.405 V within four clk16 cycles after each grid edge, N climbs from 1 to 4 units in quarter steps,
vdd comes back over the setpoint after about 12 cycles and rises to 0.426 V, and N then rests at 0
for about 13 cycles until the next edge, 25 cycles (one replica cycle) later. Both runs of equal
decisions are longer than eight, so there are coarse steps in every replica cycle and the sixteen
quiet cycles never come.

**A rule change that was reviewed and not taken.** We tried marking a window that opens at the
time-out only when the comparator has not yet reversed four times since the setpoint change, so
that a loop that regulates under a periodic load opens its window unmarked. The change was
reviewed as a change of the plan. The review ported the regulation law, the settle counters and the
window logic to a cycle-level iteration (one cycle of delay, a simple plant, outside the
repository; with two cycles of delay it gave limit cycles far larger than the transistor runs,
so only one was used) and showed a case that it breaks: at slow_cold, 30 uA and a search trial from 0.41 to
0.45 V, the loop falls into a self-sustained cycle of 14 up and 14 down decisions with coarse steps
in both halves, whose windows open at the time-out with E_tot per N_clk off by up to 6.3 %, which
the present rule marks and the changed one would not. Neither more reversals nor a quiet count
taken over the replica period separates that cycle from the tile's, and two changes of the loop
law that removed it cost 4 to 10 mV of mean error under the slow tile in the same iteration. The
same iteration settled the present rule only in part of the cases even with a grid of 20 pF (dips
of 5 to 7 mV), so a smaller grid alone is no sure fix either. The RTL was left as it was.

**Fix.** Not made yet. What is needed is a loop law that leaves neither the tile's forced cycle nor
a self-sustained one with coarse steps in every run, checked at slow_cold after setpoint moves in
both directions, or a settle rule that tells the two apart. The rows stay in ``signoff/pending``
until then, and a tile that takes this much charge in one edge at a slow replica clock will see its
low setpoints marked by the search.
