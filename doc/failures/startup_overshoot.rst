Start-up overshoots by 88 mV
============================

**Seen in** ``signoff sim build/long.toml startup --corner typ --samples 0`` (stopped by the
simulator at 8.73 us): from vdd = 0 with a 20 uA load, vdd passed the ramping setpoint at about
1.9 us, rose to 0.538 V at 3 us and took until 6.2 us after reset release to come back within
15 mV of 0.45 V. The row's limit of 20 us is met in that run, but the tile sees 0.538 V.

**Cause.** The soft start ramps the DAC from code 0, which is already 0.40 V. While vdd climbs
from 0 to 0.40 V the comparator says "below" in every cycle, so after eight decisions N_int moves
half a unit a cycle and is far above the load when vdd crosses the setpoint. With N at 0 the decap
then only discharges at the load current, 20 mV/us.

**Fix.** At reset release one decision against code 0 now chooses the start, and on the ramp N_int
is held under 8 units until the first reversal or until 16 decisions in a row have asked for more
(finding C4). The controller's logic was exercised by a throwaway Icarus testbench (ceiling at 32
quarters, lifted after exactly 16 decisions at it or at the first reversal), but the startup bench
has not been run on transistors with it yet, so the overshoot with the fix is not known. The
controller's own bench, which is not built yet, must hold this case.
