Lost-edge count charged the shifters' power-up words
====================================================

**Seen in** the level_shift bench at the typical corner (``signoff sim signoff/wurmep.toml
level_shift --corner typ``): missed_edges = 40 of 20 counts, although the shifted bits followed the
true bits in every sample read back.

**Cause.** The measurement, not the circuit. While the vdd domain ramps, the shifted word passes
through 15, 11, 3 and 1 before it settles at the counter's start word, and the comparison walked from
the first sample, so it never aligned and charged every count twice.

**Fix.** Both sequences are compared from the sample before the true count first moves, and the
counts are matched by their longest common subsequence. The same run now gives missed_edges = 0
over 20 counts, and ``tests/test_measure.py`` keeps a case with power-up words and a case with a
glitch that adds two words.
