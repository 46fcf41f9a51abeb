Efficiency at fast_hot below 52 %
=================================

**Seen in** the regulation bench at fast_hot and 0.45 V, run outside CI. With the bench's present
measure (failure note "The regulation bench's efficiency left out the decap"), copies of the signoff
runs cut at the end of the 150 uA plateau gave 51.53 % nominal and 50.27, 50.54 and 51.10 % in the
three mismatch samples, where the specification asks for 52 %. The same measure gave 60.21 to
61.85 % at typ and 67.34 to 67.58 % at slow_cold.

**Cause.** A lossless 2:1 array would draw Vin I / 2 = 99 uW at 1.32 V. A copy of the nominal run
with each block's vin split out through its own 0 V source (outside the repository, cut at the end
of the 150 uA plateau) gave the draws below. The replica, its counter and the drivers' vdd pins draw
from vdd, so they load the converter and are not in the table.

.. table:: power from vin and vref at 0.45 V and 150 uA, nominal, uW, schematic

   ========================  ======  ========  ==============================================
   Block                     typ     fast_hot  plan's budget at fast_hot
   ========================  ======  ========  ==============================================
   sc_array                  89.72   100.17    99.0 (lossless)
   phase_gen                 9.07    14.95     9.6 with the drivers and lines
   sc_driver, six instances  5.63    5.98
   clock input buffer        0.72    1.29
   comparator                2.87    4.61      2.7 with the ladder
   ladder (vref)             0.64    0.71
   level shifters            0.33    1.64      9.0 with the counter and ring
   total                     108.98  129.37    121.3
   ========================  ======  ========  ==============================================

The phase generator and its clock buffer take 16.2 uW at fast_hot against 9.8 at typ, more than the
square of vin (1.21 times) explains, and the comparator and ladder take 5.3 uW against 2.7. A copy
of the power stage bench (13 units at 150 uA, outside the repository) with phase_gen's vin pins
split into eight groups found one item far above its share. The comparator-clock trip drew 3.57 uW
at fast_hot, 0.74 at typ and 0.11 at slow_cold, of 19.14, 11.60 and 8.28 uW for phase_gen. Its timer
is a 417 kOhm rppd into its own end capacitance, so the short trip inverter (0.5/0.13 and
0.3/0.13 um) watches a ramp of about 18 ns a time constant and conducts through both devices for
some 20 ns of every cycle. The rest of phase_gen's draw follows its switched capacitance.

**Fix.** Each half of the comparator-clock trip is one device at L = 1 um (PMOS 0.3 um, NMOS
0.15 um), and the clock input buffer is a _2 (failure note "No-load overhead above 12 uW at
0.50 V"). In the power stage copy the trip draws 0.77 uW at fast_hot (16.51 uW for phase_gen),
0.33 uW at typ and 0.12 uW at slow_cold, and clk_cmp rises 16.13, 13.18 and 11.38 ns after clk16
falls at slow_cold, typ and fast_hot, with the dead times and phase widths unchanged to 0.03 ns. On
the landed circuit, ``signoff sim signoff/wurmep.toml regulation --corner fast_hot --samples 0 --at
vset=0.45`` (schematic) gave 52.74 %, and with ``--samples 3`` 51.93, 51.87 and 52.28 % in samples
1, 2 and 3. The trip came back without the stops being dealt with, because "wurmep architecture",
section "Simulation", takes a stop as the simulator's failure on one trajectory (failure note
"Solver stalls where a slow, high-gain trip fires the ph1 chain").

Attempts, with the trip's draw at fast_hot in the power stage copy and the regulation run above:

1. Two devices of L = 0.5 um in series a half, timer resistor 780 um: 0.67 uW, then 52.59 % nominal
   and 52.67, 50.40 and 52.52 % in samples 1, 2 and 3. Dropped after three of seventeen power stage
   and driver timing runs on it stopped with "Timestep too small" (its internal nodes float).
2. Three minimum-length devices in series a half: about the same cut, but clk_cmp came 19.0 to
   20.7 ns after clk16 fell at slow_cold. Dropped.
3. Two minimum-length devices in series in the dead-time trip: half its draw, but 0.3 uW more in the
   gates after it and a 4.9 ns dead time at slow_cold. Dropped.
4. One device a half at L = 1 um: held back while CI on it (``bash .ci/run`` on a fresh clone)
   stopped load_step at typ at 7.3777 us, 2.2 ns after a rising edge of clk16. Kept (figures above).

**What is still open.** The row misses in samples 1 and 2 and stays in ``signoff/pending``. A 1 us
span holds only a few turns of the limit cycle (about 5 mV peak to peak), which moves the figure by
up to about a point either way. Copies of the nominal run with a 3 us span at 150 uA (outside the
repository) gave 51.91 % on the landed circuit and 50.75 % on the circuit before, with 130.1 against
133.1 uW in. The comparator is the next item. In a copy of the power stage bench with the comparator
on clk_cmp, at fast_hot, the branch behind its tail switch drew 3.20 uW, most likely the inverted
channels of the 16 um^2 input pair, charged from vin at every decision and dumped at reset. With the
pair at half the area (W = 4 um) that branch drew 1.93 uW, but the offset would rise by about 1.4
times, which only the mismatch samples can judge. That change was not made.

**The span.** On the loop law of the commit "Change the loop law so that the tile's forced cycle
settles, ...", the typ samples at 0.45 V gave 61.04, 65.76 and 65.90 % against 60.28 % nominal
(schematic, ``signoff sim signoff/wurmep.toml regulation --corner typ --samples 3 --at
vset=0.45``, sample 1 at 0.15 ns, the rest at 0.2 ns). Copies of the nominal run and of sample 2 with the array's
ammeter and the group enables saved put the difference in the array alone (90.59 against 83.69 uW,
the rest 18.10 and 18.39 uW). Over 4.4 to 4.9 us sample 2's array drew only 0.85 of half the charge
that the load and the decap took, and 1.01 over the next half microsecond, so charge stored on the
flying capacitors changed within the span (N took 4 to 9 units in the span, against 5 to 7 in the
nominal run). The decap term does not hold that charge, so a 1 us span can read several points
high or low. Figures near 52 % need a longer span before the row can be judged, and that was not
built yet. In the CI run of the commit "Give the crossed corners on the resized comparator, ..."
(0.15 ns) the fast_hot samples gave 52.08, 50.94 and 51.34 %, so the row still misses there.
