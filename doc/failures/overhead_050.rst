No-load overhead above 12 uW at 0.50 V
======================================

**Seen in** the overhead bench at typ once its row covered 0.45 and 0.50 V (``signoff sim
signoff/wurmep.toml overhead --corner typ --at vset=0.45,0.50``, schematic): 12.32 uW at 0.50 V
against the specification's 12 uW, and 11.35 uW at 0.45 V. The bench had only been run at 0.45 V.

**Cause.** A copy of the 0.50 V run with each block's supply pin on its own ammeter (outside the
repository, same window of 2.3 to 4.8 us) split the 12.32 uW as follows.

.. list-table:: no-load power at typ and 0.50 V, uW, schematic
   :header-rows: 1

   * - Draw
     - uW
   * - phase_gen, from vin
     - 6.20
   * - comparator, from vin
     - 2.60
   * - array, from vin, which feeds the replica (0.78), its counter (0.28) and the shifters' inputs
       (0.04) on vdd
     - 1.49
   * - clock input buffer, from vin
     - 0.71
   * - DAC string, from vref
     - 0.64
   * - level shifters, from vin
     - 0.52
   * - drivers, from vin
     - 0.17

Everything on vin except the array draws about the same at either setpoint, while the replica ring
runs about twice as fast at 0.50 V as at 0.45 V. Two of the fixed draws bought nothing. The
comparator-clock trip in phase_gen was a short inverter on the timer's 18 ns ramp, so it passed
crowbar current for about 20 ns of every cycle (0.74 uW at typ and 3.57 uW at fast_hot, failure
note "Efficiency at fast_hot below 52 %"). The clock input buffer was a _4 cell driving only
phase_gen's four clock inputs, about 10 fF.

**Fix.** Each half of the trip is one minimum-width device at L = 1 um, and the clock input buffer
is a _2. On a small bench of phase_gen with its clock buffer and the comparator on clk_cmp (outside
the repository, schematic) the trip took 0.31 uW less at typ and 2.6 uW less at fast_hot, clk_cmp
rose 13.3, 16.2 and 11.6 ns after clk16 fell at typ, slow_cold and fast_hot (14.2, 16.9 and 12.7 ns
before), and the _2 drew 0.22 uW less than the _4 at typ and 0.40 uW less at fast_hot, with clk16
edges of 0.15 ns or less.

Attempts, typ, overhead bench at 0.45 and 0.50 V:

1. Trip alone: 11.12 and 12.03 uW, still above the limit at 0.50 V.
2. Trip, and the DAC string at 10 kohm units with a 1 pF hold (0.32 uW from vref instead of 0.64):
   10.81 and 11.71 uW. Left out, because the string's doubled resistance doubled the shift of vset
   by the comparator's kick. At 0.40 V and 20 uA the regulation bench then read -5.11, -4.09 and
   -4.73 mV and a limit cycle of 13.1, 8.8 and 15.0 mV at typ, slow_cold and fast_hot, where the
   old string gave -2.31 mV and 7.9 mV at typ with or without the new trip. A review of the change
   put the kick's shift of the comparator's threshold at 1.1 to 1.4 mV, where the plan allows 1 mV.
3. Trip and the _2 clock buffer: 10.85 and 11.78 uW, which meets the row. The figures of the
   committed circuit are in the README.

The bench averages the input power without the decap's share. In a copy of the 0.50 V run that
also read vdd at the window's ends (outside the repository), vdd rose by 0.48 mV over the 2.5 us,
and that charge drawn at 2:1 from 1.20 V is 0.12 uW, so the row's 11.78 uW is about 0.12 uW above
the converter's own no-load draw.
