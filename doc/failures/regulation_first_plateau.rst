The first plateau at 0.50 V measured the start, not the limit cycle
==================================================================

**Seen in** a run of the regulation bench at typ and 0.50 V, with the first plateau (20 uA) cut to
1 us of settling and 2 us measured: limit_cycle_mv = 34.5 mV against the limit of 25 mV, while the
same plateau's mean error was only +0.61 mV. The run was made with ``signoff sim`` and the run
limits raised, on a variant of sc_driver with one gate stage for S3 and S4, which was dropped
afterwards for reasons of its own (failure note "Solver stalls where a slow, high-gain trip fires
the ph1 chain", closing paragraphs). The start traced below does not depend on that stage.

**Cause.** The bench starts vdd from .ic at the setpoint, as after a long reset, but vset starts at
code 0 (0.40 V), because the DAC holds code 0 through reset. The direct start sends the DAC to the
target at reset release, and its 2 pF settle takes about 2 us for the 0.1 V to 0.50 V. In a copy of
the run that saved vdd, vset and the enables, vset reached 0.4838 V only at 0.94 us and 0.4989 V at
2.0 us. While vset lay below vdd the comparator said "above" every cycle and no unit ran, so vdd
fell under 20 uA to 0.4755 V at 1.12 us; the loop then caught up with four units and overshot to
0.5143 V at 2.4 us, and came back to the setpoint only at about 3.1 us. The measured window
(1.3 to 3.3 us) held most of that swing. The old bench, with 2 us of settling on every plateau,
would have measured from 2.3 us and seen the overshoot as well; it had not been run at 0.50 V.

The same cut at 0.45 V, on the committed circuit, gave limit_cycle_mv = 14.35 mV, where the bench
with 2 us of settling had given 4.2 mV on the same circuit: vset settles by 0.05 V there.

**Fix.** The first plateau now gets 1 us plus 2 us for each 0.1 V between 0.40 V and the setpoint
(1, 2 and 3 us at 0.40, 0.45 and 0.50 V), then 2 us measured. At 0.45 V the bench is the same as
before. The start itself is the design's: after a reset with vdd held up at 0.50 V, vdd dipped by
24.5 mV and overshot by 14.3 mV (typ, 20 uA) before it settled, and the datasheet is to say so.

**With the ramped plateaus.** The regulation bench now starts vset from .ic at its target as well,
but the start decision still holds the DAC at code 0 for about 0.3 us, and vset follows it. In a
2.3 us copy of the bench at slow_cold and 0.50 V (signoff sim of a copy of the deck that saved vdd
and vset, schematic), vset fell to 0.448 V at 0.3 us and was back at 0.4987 V only at 2.3 us, and
vdd fell to 0.481 V at 1.2 us and overshot to 0.504 V at 2.3 us. A copy with the reset released at
20 ns instead of 100 ns dipped nearly as far (0.461 V), because the decision itself takes three
clk16 cycles. The first plateau is therefore measured from 0.8 us plus 2 us for each 0.1 V above
0.40 V (0.8, 1.8 and 2.8 us), and the full run at slow_cold and 0.50 V then read a mean of
-0.84 mV and 8.1 mV peak-to-peak there.
