The comparator's hold caps kick vset at the first track
======================================================

**Seen in** a 3 us run of the whole bench at typ (a hand-made copy of signoff's run folder, with the
controller's new start decision): the decision at reset release, 250 ns into the run, was taken
against vset = 0.44 V rather than 0.40 V, so the controller took the ramp although vdd started at
0.42 V. A 40 ns run that saved the comparator's nodes showed why.

**Cause.** At the operating point clk16 is low, the timer has charged and clk_cmp is high, so the
comparator's track switches are open and its two 400 fF hold caps sit at whatever the operating
point left on them (0.848 V). When clk_cmp first falls the hold cap on the vset side shares that
charge with the 2 pF on vset, which rose from 0.400 V to 0.473 V within 10 ns and then decayed
through the ladder with a time constant of about 0.6 us. On silicon the caps would start at 0 V,
which would pull vset down by a similar amount at the first track.

**Fix.** The bench frame starts the hold caps at vdd and at 0.40 V and vset at 0.40 V, as they are
after a reset that lasted a few microseconds, which is what every bench that starts from .ic stands
for. A reset shorter than about 2 us leaves vset wrong at the start decision, so the datasheet must
give that minimum reset time. It is not written yet.
