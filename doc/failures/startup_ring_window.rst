The startup bench found no ring at slow_cold
============================================

**Seen in** the CI run of the commit that moved the benches to gear: the startup bench at slow_cold
gave no figure ("the replica ring is not running at the end of start-up"), although vdd settled
within 15 mV of 0.45 V 2.16 us after the reset.

**Cause.** The post-processing counted rising edges of tile_clk over the last 1 us of the run and
asked for two. At 0.45 V and slow_cold the replica's period is about 0.65 us, and the 8 us run's
last microsecond held only one edge (at 7.37 us). A 10 us copy of the run, made while choosing the
integration method, happened to hold two.

**Fix.** The ring is looked for over the last 2 us, two periods of the slowest ring at the setpoint.
On the same run's data the post-processing then gives 2.16 us. A test with a 0.65 us ring and one
that stops 2.5 us before the end covers it.
