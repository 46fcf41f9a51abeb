Solver stalls at ph1 on the phase generator's RC nodes
======================================================

**Seen in** every bench of the whole top at the typical corner: ngspice stopped with "timestep too
small" 2.5 to 3.2 ns after a rising edge of clk16, which is where ph1 rises, at a different cycle
in each bench (0.38, 1.07, 1.13, 2.07 and 2.50 us). A tighter reltol or a 0.5 ns step limit only
moved the failure.

**Cause.** The dead-time and comparator-clock delays are an rppd resistor charging nothing but its
own distributed capacitance and a gate. The node that the trip inverter watches had no linear
capacitance at all, and the resistor model's capacitance alone did not let Newton converge at the
edge.

**Fix.** Each of the two RC nodes carries an estimated 5 fF of wire load (cparasitic), and the
resistors are shortened to 156 and 669 um to keep the same delays. That was not enough: the
load-step and whole benches still stopped at 0.69 and 1.03 us, just as the starved inverter's
output (dlys), which had only a gate on it, began to rise. With 2 fF more on that node and on its
twin in the comparator-clock path, the whole bench that stopped at 1.03 us ran through 1.3 us. A
reltol of 5e-4 or a 0.2 ns step limit also got past it, but at a higher cost a microsecond.

The timing after both changes was read on the power-stage block bench with 8 units and vdd held at
0.45 V, a development deck that is not in the repository, on the schematic: 3.9 ns of dead time and
clk_cmp 17.0 ns after clk16 falls at slow_cold (the comparator needs it by about 18 ns), and 2.9 ns
of dead time with ph1 3.3 ns after clk16 rises at fast_hot. Stalls of the same kind still stop the
long runs later on (load_step at 6.28 us, startup at 8.73 us at typ). Their cause was the
slow, high-gain trip after these nodes, and the failure note "Solver stalls where a slow, high-gain
trip fires the ph1 chain" carries it on.
