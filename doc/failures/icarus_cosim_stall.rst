Co-simulation with Icarus stalls
================================

**Seen in** the first timing slice of the whole circuit: ngspice stopped advancing a few clk16
cycles after reset, at a rising edge of clk16, and never finished. With the controller replaced by
fixed enables the same deck ran.

**Cause.** Narrowed down with the controller alone between bridges and sources: the stall appears
as soon as an output of the d_cosim instance that toggles every cycle drives a dac_bridge (an
enable bit). Outputs that change rarely (the DAC code) or that drive no bridge do not stall it. The
RTL itself runs in plain Icarus, so the fault lies in the Icarus shim of d_cosim. It was not
pursued further.

**Fix.** The controller is built for d_cosim with ngspice's Verilator script (``make rtl``), which
ran the same deck in 0.6 s for 5 us.
