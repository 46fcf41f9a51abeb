The regulation bench's efficiency left out the decap
====================================================

**Seen in** the regulation bench's mismatch samples at 0.45 V and 150 uA, run to their end outside
CI (``signoff sim signoff/wurmep.toml regulation --corner C --samples 3 --at vset=0.45``,
schematic, gear). Three samples at typ gave 61.71, 63.89 and 60.43 %, a spread of 3.5 points, while
the power stage alone (``benches/power_stage.sp``, fixed enables, typ) drew only 0.3 and 0.5 % less
from vin with two mismatch samples than without.

**Cause.** The bench took the output power as the mean of v(vdd) times the load over a 1 us span.
vdd starts and ends that span at different phases of the limit cycle (up to 8.6 mV apart at typ),
and at slow_cold it was still climbing back from the 1 us ramp, by 6 to 12 mV over the span. 1 nF
that gains or loses that much over 1 us takes or gives up to 5 uW, which the measure put on the
converter's losses or gains. A run of two of the typ samples with the array's vin split out showed
the difference in the array's input (87.0 against 92.8 uW) and none in the rest (18.8 and 18.9 uW).

**Fix.** ``power_out`` adds the decap's stored energy over the span, C/2 (v_end^2 - v_start^2) /
span, to the load's power; the decap's value is the frame's ``c_tile``. Copies of the twelve 0.45 V
runs (nominal and three samples at each corner), cut at the end of the 150 uA plateau, gave 60.21 to
61.85 % at typ, 67.34 to 67.58 % at slow_cold and 50.27 to 51.53 % at fast_hot. The figures from the
old measure in the README's nominal table are marked as such. The span still holds only about one
period of the limit cycle, which leaves 1.6 points of spread at typ; a longer span would cost every
0.45 V run another microsecond.
