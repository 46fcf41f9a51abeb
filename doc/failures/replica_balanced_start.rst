Replica ring rests at its operating point
=========================================

**Seen in** the whole-circuit slice started from ``.ic`` on vdd: tile_clk stayed at a few mV and
the Gray count never moved.

**Cause.** The operating point puts every node of the ring at its balanced point, and a transient
without noise has nothing to push it off. On silicon noise starts it.

**Fix.** The bench frame sets one ring node low for the operating point, so the ring starts at
time zero in every bench.
