Loop rings after the load step with a whole-unit coarse step
============================================================

**Seen in** the cycle-level iteration of the loop (``wurmep/loop.py``), typical corner, 20 to 100 uA at
0.45 V: with N_int moving a whole unit a decision after eight equal decisions, Vdd swung between
-21 and +21 mV around the setpoint and had not recovered to 15 mV after 4.7 us.

**Cause.** After the step the run of equal decisions pushes N_int one unit a cycle. By the time Vdd
crosses the setpoint N_int is several units past the load, and the run in the other direction
overshoots again. At typical a unit carries 24 uA, so the overshoot is larger there than at
slow_cold, where the plan's estimate had been made.

**Fix.** Long runs move N_int half a unit a decision. The iteration then recovers in 1.3 us at
worst with 33 mV of undershoot over the three corners and one or two cycles of delay. The ringing
law stays in ``tests/test_loop.py`` as a kept case.
