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
resistors are shortened to 156 and 669 um to keep the same delays. The start-up bench that stopped
at 1.13 us then ran through 1.5 us. The phase generator's block bench gives 3.5 ns of dead time and
clk_cmp 15.8 ns after clk16 falls at slow_cold (limit 18 ns), and 2.6 ns of dead time with ph1
2.9 ns after clk16 rises at fast_hot.
