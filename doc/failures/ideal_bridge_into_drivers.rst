Controller bridges driving the unit drivers directly
====================================================

**Seen in** the whole-bench timing slice at the typical corner: with the d_cosim outputs converted by
dac_bridge straight onto the enable inputs of the unit drivers, ngspice stopped with "timestep too
small" a few ns after a rising edge of clk16, at 1.3 us in one run and 0.75 us with slower bridge
edges.

**Cause.** A dac_bridge output is an ideal source with a ramp. Switching it straight into the
drivers, at the moment the phase generator is about to start ph1, left the solver without a
convergent point. The same deck with fixed enables ran, and so did the same deck with a kit buffer
after each bridge.

**Fix.** Each enable and DAC bit now passes through an sg13g2_buf_1 on vin after its bridge, as the
synthesised controller's own output cells would. It costs 148 devices but the slice ran through 1.5
us, and ran faster than without the buffers.

**Later.** The stalls were the ones of the failure note "Solver stalls where a slow, high-gain trip
fires the ph1 chain", which a buffer only moved. Once that was mended, the 37 buffers went again,
because every device costs time in every iteration: the bridges drive the drivers and the DAC with
0.2 ns edges, as the controller's output cells would. The whole bench then ran 3 us at typ and at
slow_cold without a stall.
