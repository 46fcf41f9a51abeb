S2 and S3 device sweep
======================

S2 and S3 connect the flying capacitor to vdd, so their sources sit at the output
while their gates only reach vin. At slow_cold that leaves 0.58 V of gate drive
with 0.5 V of source-to-body bias, which is close to threshold. The kit's NMOS
threshold falls as the channel gets longer, so the shortest device is not
necessarily the cheapest one to drive. We sized these two switches from a sweep
over channel length rather than from a hand estimate.

Method
------

The sweep is ``sweeps/device_sweep.sp``, a plain ngspice deck that includes the
models itself. It runs ``sg13_lv_nmos`` at ``mos_ss`` and 0 C with the source at
0.50 V, the body at 0 V and the drain 10 mV above the source. For each length
the gate is stepped from the source voltage to 0.58 V above it, and the width is
rescaled five times until the on-resistance is 1.8 kOhm. Fingers are kept at or
below 5 um. At the final width the deck integrates the gate current of that
step (Qg, and Cgg = Qg / 0.58 V) and, on a twin device, of a full 0 to 1.08 V
step, which is the charge the driver actually delivers every cycle.
``sweeps/table.py`` reads the deck's ``device_sweep.dat`` and prints the table
below. Run the deck from a folder that holds the kit's ``.spiceinit``::

   PDK=ihp-sg13g2 ngspice -b sweeps/device_sweep.sp
   python3 sweeps/table.py device_sweep.dat

Result
------

All figures are from ``sweeps/device_sweep.sp`` at ss, 0 C, Vgs = 0.58 V,
Vsb = 0.5 V.

.. list-table::
   :header-rows: 1

   * - L (um)
     - W for 1.8 kOhm (um)
     - Qg, 0 to 0.58 V (fC)
     - Cgg (fF)
     - Q, gate 0 to 1.08 V (fC)
   * - 0.13
     - 12.9
     - 7.8
     - 13.4
     - 14.0
   * - 0.18
     - 6.7
     - 4.8
     - 8.3
     - 8.6
   * - 0.25
     - 4.3
     - 4.3
     - 7.4
     - 7.3
   * - 0.35
     - 4.1
     - 5.0
     - 8.7
     - 8.2
   * - 0.50
     - 4.4
     - 7.1
     - 12.3
     - 11.0
   * - 1.0
     - 6.8
     - 19.4
     - 33.5
     - 27.1
   * - 2.0
     - 11.4
     - 65.5
     - 113
     - 86
   * - 5.0
     - 24.2
     - 370
     - 637
     - 460
   * - 10.0
     - 45.4
     - 1440
     - 2480
     - 1760

The deck also reports 0.7, 1.5, 3 and 7 um, which fall on the same curve.
At 0.13 um the device is still near threshold and needs a wide channel. Past
about 0.5 um the lower threshold no longer pays for the longer channel, and the
gate charge grows roughly with L squared.

Decision
--------

S2 and S3 use L = 0.25 um, the length with the least gate charge. In
``sc_array`` they are 5 um wide in two fingers (about 1.7 kOhm at the sweep's
bias), so S2 and S3 together put about 17 fF of gate on each unit. That is well
under the 40 fF per unit at which bootstrapped gates would be needed, so the
gates swing from vss to vin and ``sc_driver`` leaves its vdd port unconnected.

Note that the design plan expected about 140 fF of gate per switch at 0.13 um.
The sweep gives 13 fF for 1.8 kOhm at that length, so the estimate was about ten
times high and bootstrapping is not close to being needed at any length up to
1 um.

With these switches a single unit settles with a time constant of 4.6 ns in ph1
and 4.3 ns in ph2 at slow_cold (1.08 V, vdd held at 0.45 V, cap_bcs), against a
limit of 5 ns. These two figures come from a fit to the unit current in a
development testbench (phase_gen, one sc_driver and one unit), which is not
committed yet.
