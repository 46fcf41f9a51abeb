Efficiency at fast_hot below 52 %
=================================

**Seen in** the regulation bench at fast_hot and 0.45 V, run to its end outside CI
(``signoff sim build/uncapped.toml regulation --corner fast_hot --samples 0 --at vset=0.45``,
schematic, nominal, trap): 51.55 % at 150 uA, 67.4 uW out of 130.7 uW, where the specification
asks for 52 %. The same bench gave 63.8 % at typ and 63.95 % at slow_cold.

**What is known.** A lossless 2:1 array would draw Vin I / 2 = 99 uW at 1.32 V, so everything else
(drivers, phase generator with its six enable latches and group gates, comparator, ladder, replica
path and leakage at 85 C) takes about 32 uW, some 10 uW over the plan's budget for that corner. The
figure was not broken down by block, because every block draws from the one vin net of the top.

**Fix.** Not made yet. The next step is a run with each block's vin split out through its own
ammeter, to find which part exceeds its budget at fast_hot. The row stays in ``signoff/pending``.
