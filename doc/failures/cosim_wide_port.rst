Upper enables carried the controller's status bits
==================================================

**Seen in** transistor runs of the top at setpoints whose code has bit 2 set (codes 4 to 7, 12 to
15 and 20): units 24 and 29 switched in every cycle whatever the controller asked for, and further
units did at codes with other bits set. After a load release at 0.50 V (code 20, which forced
units 24, 26, 29 and 31 on) vdd ran away to 0.548 V.

**Cause.** The controller's outputs were one 45-bit port, en[31:0] above dac_code, hold_code,
rank, ranked and window. ngspice's shim for Verilator reads output bit i as ``name & (1 << i)``
with a 32-bit int, and on x86 the shift wraps for i of 32 and above, so bit i was read from bit
i - 32. The top 13 enables therefore repeated the 13 status bits (en31 was dac_code[4], en24 was
hold_code[2], en19 was window), with no warning. A kit-free deck whose 45-bit port drives en low
and the 13 status bits high shows en[31:19] high at the bridges.

**Fix.** No d_cosim port is wider than 32 bits. en[31:0] has an output port of its own, the 13
status bits have another, and the inputs stay on one 23-bit port. vlnggen takes the port order
from the generated C++ header, which sorts ports by C type (8, 16, 32 and 64 bits) and not by
declaration, so the 13-bit port comes first in the deck, each port most significant bit first.
A kit-free deck that drives the controller through d_cosim gave the same outputs as Icarus on the
same stimuli, with every enable count from 0 to 31 and a window. The whole bench now reads the 32
buffered enables once a clk16 cycle and fails when they do not form a thermometer code
(enable_errors).
