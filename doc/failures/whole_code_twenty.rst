The whole bench's first window ran at code 20
=============================================

**Seen in** the first run of the reworked whole bench at typ (``signoff sim signoff/wurmep.toml
whole --corner typ``, schematic, with trap before the benches moved to gear): the controller
reported its first window at code 20 at both activities, where the deck asked for code 4 (activity
0) and code 16 (activity 1), and vdd sat 77 mV and 17 mV above the first setpoint. rank_ok was 0
because the reported codes were not those of 0.42 and 0.48 V.

**Cause.** Two faults in the bench's code inputs, none in the circuit. The code bits are B sources
that move from ``code`` to ``code_after`` with the node ``move``, and ngspice read
``{vdd * before} + {after - before} * v(move)`` as the sum of the two braces whatever ``move`` was,
so every bit that differs between the codes read high. A short deck of three such sources showed
it: the bracketed form gave 0 V and the bare form 1 V with ``move`` at 0. Behind it, the XSPICE flop
that drives ``move`` starts unknown, and its output bridge then gave half the supply, which the
controller's input bridge reads as high too.

**Fix.** The terms are bracketed in ``benches/frame.inc``, and the flop starts at 0 with a bridge
that gives 0 V for an unknown state. A 0.2 us copy of the bench then gave code 4 and code 16 on the
inputs at the two activities, and the next runs reported their windows at the codes asked for.
