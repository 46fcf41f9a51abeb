Efficiency at fast_hot below 52 %
=================================

**Seen in** the regulation bench at fast_hot and 0.45 V, run outside CI. With the bench's present
measure (failure note "The regulation bench's efficiency left out the decap"), copies of the
signoff runs cut at the end of the 150 uA plateau gave 51.53 % nominal and 50.27, 50.54 and 51.10 %
in the three mismatch samples, where the specification asks for 52 %. The same measure gave 60.21 to
61.85 % at typ and 67.34 to 67.58 % at slow_cold.

**What is known.** A lossless 2:1 array would draw Vin I / 2 = 99 uW at 1.32 V. In the nominal run
the array drew 100.2 uW (through its own supply pin) of the 129.4 uW taken from vin and vref, and
everything else (drivers, phase generator with its six enable latches and group gates, comparator,
ladder, level shifters, replica counter and leakage at 85 C) 29.2 uW, about 7 uW over the plan's
budget of 22.3 uW for that corner; at typ the rest was 19.3 uW. Those blocks share one vin net in
the top, so the 29.2 uW is not broken down further yet.

**Fix.** Not made yet. The next step is a run with each block's vin split out through its own
ammeter, to find which part exceeds its budget at fast_hot. The row stays in ``signoff/pending``.
