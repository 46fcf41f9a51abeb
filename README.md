# wurmep

wurmep is supply IP for near-threshold accelerator tiles on IHP SG13G2. It is a 2:1 switched-capacitor
converter that takes a 1.08 to 1.32 V rail (vin) and regulates the tile supply (vdd) between 0.40 and
0.50 V in 5 mV steps, into a 1 nF tile decap, for loads of 20 to 200 uA. The array always switches at
16 MHz. We regulate by choosing, in every cycle, how many of its 32 flying-capacitor units take part.
A ring of standard cells powered from vdd copies the tile's critical path and clocks the tile, and the
controller ranks setpoints by array input energy per tile cycle, so that a search can settle on the
cheapest one.

```
            vin (1.08-1.32 V)                                          vref 0.640 V
             |                                                            |
   clk16 -> phase_gen --ph1/ph2--> sc_driver x32 --gates--> sc_array (32 x 2.5 pF) --> vdd --+-- 1 nF decap, tile
                 ^ group[5:0] (1, 1, 2, 4, 8, 16 units)                                      |
                                      |                          dac (rppd string) --vset--+ |
   refclk, rst_n, search_en,    +-------------+                                            v v
   code[4:0], vin_word[8:0] --> | wurmep_ctrl | <--up------------------------------ comparator (StrongARM, PMOS in)
                                | (SV, clk16) | --dac_code[4:0]--> dac
                                +-------------+ <--gray[3:0]-- level_shifter x4 <-- replica_counter <-- replica (on vdd) --> tile_clk
                                  | hold_code[4:0], rank, ranked, window                 (vdd domain)
```

## Operation

The comparator samples vdd against vset in the middle of ph2. The controller takes its decision d
(+1 below, -1 above) at the next rising edge of clk16 and enables N = N_int + d units from the next
ph1, as a registered binary code over six groups of 1, 1, 2, 4, 8 and 16 units, so every count has
exactly one pattern (group 0 is used only for N = 32). phase_gen holds each group's enable in a
latch that is open only in the dead time before ph1, so a group's phases start and stop whole, and
the drivers of a group are one instance with m equal to its size. N_int carries two fractional bits and moves a quarter unit a
decision. Once six +1 decisions have come in a row it rises half a unit a decision, and once six
-1 decisions have come in a row it falls by an eighth of itself a decision, at least a quarter and
at most three quarters of a unit. The cycle-level iteration in `wurmep/loop.py` chose these steps
(failure notes "Loop rings after the load step with a whole-unit coarse step" and "The whole
bench's 0.42 V windows were marked at slow_cold"). At reset release one comparator decision
against code 0 (0.40 V) chooses the start. With vdd already above 0.40 V the DAC goes straight to the
target. From below it the code ramps one code every four clk16 cycles, and N_int stays under 8 units
until the first reversal or until 16 decisions in a row have asked for more.

After every setpoint change the controller waits at least two REFCLK periods and until the loop
has settled (four reversals, then sixteen cycles without a coarse step against the direction of
the coarse step before it), then measures a window of eight REFCLK periods whose ends snap to the next move of the
replica's Gray count. An end that waits more than eight REFCLK periods for a Gray move opens or
closes the window all the same and marks it, so a stopped replica cannot hold the controller. It sums the enabled units (S) and counts replica cycles (N_clk), which a
divide-by-2 prescaler and a 4-bit Gray counter of our own flip-flops count in the vdd domain, so N_clk is twice the change
of the count. It forms E_tot = S (vin_word - 2 (80 + code)) vin_word, and compares the last two windows of different
setpoints by E_tot[n] N_clk[n+1] against E_tot[n+1] N_clk[n]. A window is marked when it was opened
by the timeout or when the comparator never reversed inside it, and a marked window ranks behind an
unmarked one. `rank` is 1 when the newer window was cheaper, and `ranked` rises with the first
comparison. With search_en high the controller measures the code in use afresh, then runs a
sign-gradient search in strides of 8, 4, 2 and 1 codes, and afterwards probes the neighbours every
256 REFCLK periods.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin, vss | supply | input rail 1.08 to 1.32 V, ground |
| vin_array | supply | the array's own supply pin, joined to vin outside the block |
| vdd | output | tile supply, into the tile's 1 nF decap |
| vref | input | 0.640 V reference for the DAC string |
| clk16_in | input | 16 MHz clock, vin domain |
| refclk_in | input | 1 MHz window clock |
| rst_n_in | input | reset, active low |
| search_en_in | input | 1 runs the search and then tracking |
| code0 to code4 | input | setpoint, 0.40 V + 5 mV x code, codes above 20 clamp to 20 |
| word0 to word8 | input | Vin in 5 mV units, static, clamped to 216 to 264 |
| tile_clk | output | replica clock, vdd domain |
| hold0 to hold4 | output | setpoint code in use |
| rank, ranked, window | output | ranking result, ranking done, window open |

## Results

Every figure below comes from the schematic (no part is drawn yet) at the corner's nominal models,
without mismatch, on the circuit of this commit unless a row says otherwise. "Run" names the command.
Up to eight runs shared the machine's eight cores.

### In CI

`bash .ci/run` on a fresh clone of the commit "Give the crossed corners on the resized comparator,
...", with an empty HOME and nothing else on the machine, took 60 minutes (3,580 s, the spec check
3,531 s) and ended SIGNOFF OPEN: lock PASS, faults PASS, spec OPEN with 14 of 23 rows met. Every run
went to its end, the 27 regulation runs included. The one transistor row that missed is efficiency,
at fast_hot, and it stays in `signoff/pending`; the other open rows belong to parts not built yet
(the model, the controller's bench and flow). The regulation rows are judged on their three mismatch
samples, the worst of which is given.

| Row | Limit | typ | slow_cold | fast_hot | Run time of a run |
|---|---|---|---|---|---|
| function_tt, function | within 15 mV | -0.70 mV (activity 0), -1.02 mV (activity 1) | -1.06 mV, -1.48 mV | +0.70 mV, -1.04 mV | 1,629 to 2,172 s |
| rank_low (activity 0) | rank agrees | 0.48 V cheaper by 34 % (1,383 against 2,102 fJ a replica cycle), controller ratio 0.648 against 0.658, rank 1 as expected | 0.48 V cheaper by 13 % (18,392 against 21,191 fJ), 0.821 against 0.868, rank 1 as expected | 0.48 V cheaper by 15 % (240 against 283 fJ), 0.843 against 0.846, rank 1 as expected | |
| rank_high (activity 1) | rank agrees | 0.48 V first, 0.42 V costs 23 % more (2,808 against 2,292 fJ), 1.262 against 1.225, rank 0 as expected | 0.48 V first, 0.42 V costs 13 % more (25,014 against 22,159 fJ), 1.115 against 1.129, rank 0 as expected | 0.42 V first, 0.48 V costs 9.4 % more (999 against 913 fJ), 1.080 against 1.094, rank 0 as expected | |
| vdd_error_400 | within 15 mV | +2.15 mV (sample 3) | +1.49 mV (sample 1) | +3.73 mV (sample 3) | 256 to 699 s (all 27 regulation runs) |
| vdd_error_450 | within 15 mV | +2.22 mV (sample 3) | +2.43 mV (sample 3) | +4.14 mV (sample 3) | |
| vdd_error_500 | within 15 mV | +2.17 mV (sample 3) | +1.28 mV (sample 3) | +3.59 mV (sample 3) | |
| ripple | at most 25 mV | 14.0 mV (0.40 V, sample 2) | 22.1 mV (0.40 V, sample 3) | 12.8 mV (0.40 V, sample 2) | |
| efficiency | at least 52 % | 61.04 % (sample 1) | 67.44 % (sample 2) | 50.94 % (sample 2), missed in samples 2 and 3 | |
| efficiency_typ (stretch) | at least 62 % | 61.04 % (sample 1), missed | | | |
| loop_stability | at most 25 mV | 4.5 mV (0.40 V, sample 3) | 6.6 mV (0.45 V, sample 3) | 6.1 mV (0.40 V, sample 1) | |
| step_undershoot | at most 60 mV | 21.8 mV | 24.4 mV | 14.1 mV | 402 to 566 s |
| step_recovery | at most 3 us | 0.75 us | 1.04 us | 0 (never out of the 15 mV band) | |
| release (datasheet) | none | +15.1 mV, back within 15 mV in 0.74 us | +23.0 mV, back in 1.44 us | +3.6 mV, never out of the band | |
| startup | at most 20 us | 3.47 us | 2.10 us | 4.22 us | 404 to 578 s |
| overhead | at most 12 uW | 10.28 uW at 0.45 V (mean vdd 0.4506 V), 11.73 uW at 0.50 V (0.5003 V) | | | 254 and 284 s |
| level_shifter | 0 lost edges | 0 in 17 counts, replica 5.80 MHz, shifters 0.250 uW | 0, 0.366 MHz, 0.067 uW | 0, 48.5 MHz, 1.53 uW | 14 s |

No window of the whole bench was marked. In every whole run the controller's N_clk was within two
of the replica edges counted in the waveform (the prescaler divides by two), and the group code at
the drivers was right in every clk16 cycle. The whole bench's simulated energies are taken over
whole replica cycles (failure note "The whole bench's energy per cycle took a partial replica
cycle"). The planted level-shifter fault was caught (faults PASS).

### Regulation, nominal, outside CI

CI runs the regulation rows on their mismatch samples only (below). These nominal runs went to their
end with `signoff sim signoff/wurmep.toml regulation --corner C --samples 0 --at vset=V` (what `make
typical` runs at typ and 0.45 V), up to eight side by side on the eight cores, on a copy of the tree
of the commit "Change the loop law so that the tile's forced cycle settles, ...", whose circuit is
that of this commit. That bench still had a 0.2 ns step (now 0.15 ns). The efficiency adds the
decap's stored energy over the span to the load's power (failure note "The regulation bench's
efficiency left out the decap").

| Corner, setpoint | Mean error (worst plateau) | Ripple at 200 uA | Efficiency at 150 uA | Limit cycle at 20 uA | Run time |
|---|---|---|---|---|---|
| typ, 0.40 V | -1.73 mV (200 uA), -0.16 mV at 20 uA | 14.0 mV | | 3.9 mV | 281 s |
| typ, 0.45 V | -1.92 mV (200 uA), -0.18 and -1.11 mV at 20 and 150 uA | 8.5 mV | 60.28 % | 4.7 mV | 500 s |
| typ, 0.50 V | -0.62 mV (100 uA), -0.28 mV at 20 uA | | | 3.3 mV | 477 s |
| slow_cold, 0.40 V | -1.04 mV (20 uA), -0.53 mV at 200 uA | 9.6 mV | | 2.0 mV | 242 s |
| slow_cold, 0.45 V | -1.61 mV (200 uA), -0.57 and -1.51 mV at 20 and 150 uA | 4.6 mV | 67.52 % | 2.4 mV | 440 s |
| slow_cold, 0.50 V | -0.54 mV (100 uA), -0.33 mV at 20 uA | | | 1.3 mV | 393 s |
| fast_hot, 0.40 V | -0.74 mV (200 uA), -0.47 mV at 20 uA | 12.6 mV | | 3.1 mV | 321 s |
| fast_hot, 0.45 V | -0.83 mV (150 uA), +0.53 and -0.17 mV at 20 and 200 uA | 8.7 mV | 51.87 % | 5.0 mV | 580 s |
| fast_hot, 0.50 V | -0.58 mV (100 uA), -0.05 mV at 20 uA | | | 2.7 mV | 571 s |

At fast_hot the nominal run gives 51.87 %, so the efficiency row misses there (failure note
"Efficiency at fast_hot below 52 %"). The 1 us span can read several points high or low, because
charge on the flying capacitors moves within it; the typ samples at 0.45 V read 61.0 to 65.8 %
against this run's 60.28 %. The ripple at 0.40 V and the mean errors at slow_cold still held part
of the recovery from the load ramp here and in CI (failure note "The 200 uA window at 0.40 V and
slow_cold held the ramp's recovery").

### Regulation with mismatch, in CI

Each run of the regulation rows in the CI run above, samples 1, 2 and 3 of the kit's local mismatch
(mean error is the worst plateau's, ripple is at 200 uA):

| Corner, setpoint | Mean error (mV) | Ripple (mV) | Efficiency at 150 uA (%) | Limit cycle at 20 uA (mV) |
|---|---|---|---|---|
| typ, 0.40 V | +1.43, -1.59, +2.15 | 11.8, 14.0, 10.0 | | 4.4, 4.3, 4.5 |
| typ, 0.45 V | +1.48, -1.46, +2.22 | 8.3, 8.4, 8.6 | 61.04, 65.65, 65.83 | 3.2, 4.4, 3.2 |
| typ, 0.50 V | +1.81, -0.85, +2.17 | | | 3.3, 3.3, 3.2 |
| slow_cold, 0.40 V | +1.49, +0.24, +1.32 | 16.3, 11.0, 22.1 | | 4.1, 4.2, 2.8 |
| slow_cold, 0.45 V | +0.90, -1.10, +2.43 | 5.8, 5.0, 5.6 | 67.81, 67.44, 67.49 | 2.9, 2.7, 6.6 |
| slow_cold, 0.50 V | +1.15, -0.39, +1.28 | | | 1.5, 3.6, 1.6 |
| fast_hot, 0.40 V | +3.66, -1.45, +3.73 | 12.7, 12.8, 11.3 | | 6.1, 2.3, 3.4 |
| fast_hot, 0.45 V | +3.66, -1.10, +4.14 | 8.8, 8.6, 9.1 | 52.08, 50.94, 51.34 | 4.5, 5.0, 5.3 |
| fast_hot, 0.50 V | +3.18, -1.04, +3.59 | | | 3.9, 4.1, 3.4 |

The slow_cold ripple at 0.40 V spreads from 11.0 to 22.1 mV because its window still holds part of
the loop's recovery from the load ramp. With sample 3 the same run gave 6.4 mV with a 0.2 ns step,
and a copy of the bench that waits 1.6 us after the ramp instead of 0.6 us gave 7.42 to 7.50 mV in
the three samples (failure note "The 200 uA window at 0.40 V and slow_cold held the ramp's
recovery"). That wait was not kept, because in its CI run one sample at slow_cold and 0.45 V
stopped with "Timestep too small".

Three fixed seeds do not bound the comparator's offset spread. The sense path's own bench spreads
with a sigma of 1.27, 1.14 and 1.99 mV at typ, slow_cold and fast_hot, worst -3.0, -3.0 and
+3.5 mV in 16 samples a corner (`make offset`, below), against the 15 mV of the mean-Vdd rows.

### Blocks, outside CI

| Bench | Figure | Corner | Run |
|---|---|---|---|
| comparator_offset | trip against the setpoint at code 10, DAC error included, 16 mismatch samples: sigma 1.27 mV, -3.0 to +1.0 mV; comparator 2.43 to 2.49 uW | typ | `make offset` (signoff sim of `comparator_offset`) |
| comparator_offset | sigma 1.14 mV, -3.0 to +1.0 mV; 1.47 to 1.49 uW | slow_cold | the same |
| comparator_offset | sigma 1.99 mV, -3.0 to +3.5 mV; 3.91 to 3.97 uW | fast_hot | the same |
| driver_timing | no ph2 of the swept group shorter than the always-enabled group's by more than 0.0002 ns; ph1 at most 0.021 ns short; an edge up to 3.55 ns after clk16 is taken in its own cycle | slow_cold | `make driver` (signoff sim of `driver_timing`), 44,179 points, 128,253 iterations, 166 s |
| driver_timing | ph2 at most 7e-6 ns short, ph1 at most 0.019 ns; edges up to 2.05 ns after clk16 taken in their own cycle | fast_hot | the same, 46,648 points, 135,404 iterations, 268 s |
| counter | 0 illegal steps from every start state, 16 counts or more; 213 nA at 17.7 MHz | typ | `make counter` (signoff sim of `counter`), 136 s |
| counter | 0 illegal steps; 20.3 nA at 1.74 MHz | slow_cold | the same, 156 s |
| counter | 0 illegal steps; 1.19 uA at 94.0 MHz | fast_hot | the same, 140 s |
| counter | 0 illegal steps at 0.50 V and 148.5 MHz (1.1 times the replica there) | fast_hot | a copy of the counter bench outside the repository |
| tile load | 25.6 to 173.8 uA of vdd load; 0.48 V cheaper per replica cycle at activity 0 by 33, 14.9 and 14.6 %; at activity 1, 0.48 V cheaper at typ and slow_cold and 0.42 V cheaper by 8.9 % at fast_hot | all three | `python3 sweeps/tile_load.py --timing` ("Tile load") |
| every block | each block's shortest bench (level_shift, counter, driver_timing, power_stage, overhead, and comparator_offset, with 16 samples at sf_cold_high) met its target at seven crossed corners, and no run stopped; no-load power 7.2 to 21.5 uW (the specification's 12 uW applies at typ alone) | crossings of process, Vin, temperature and passives | `make crossed` and `signoff sim sweeps/crossed.toml comparator_offset` ("Crossed corners") |

The driver timing runs ran with the benches' settings, beside up to eight other runs, on the commit
"Put the DAC string back to 5 kohm units and 2 pF, ...", whose blocks in that bench are those of
this commit. The counter and tile load benches hold none of the blocks changed since they ran, and
the crossed corners ran on the circuit of the commit "Resize the comparator for offset, ...",
whose controller had the loop law before this commit's. The
kit's Liberty gives sg13g2_dfrbpq_1 a clock-to-Q of 0.24 to 0.49 ns at its slow corner (1.08 V,
125 C, 1 to 39 fF, clock slew 0.02 to 0.17 ns) and 0.11 to 0.23 ns at its fast corner, so the
controller's group code reaches the latches with at least 1.8 ns of margin at fast_hot and 3.0 ns
at slow_cold, before the clock tree.

The regulation loop's law was chosen on the cycle-level iteration of the charge balance
(`wurmep/loop.py`, a model, not the transistors): over the three corners and one or two cycles of
delay it gives at most 17.8 mV of ripple at 200 uA, 34.3 mV of undershoot and 1.28 us of recovery
for the 20 to 100 uA step, and no cycle with coarse steps after any setpoint move
(`pytest tests/test_loop.py`).

## Using it

The tools are the machine's: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator (through
ngspice's `vlnggen` script, for the controller's d_cosim library) and Python 3 with numpy, scipy and
pytest. The sign-off is `signoff`, a tool this project needs and does not contain. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | a newcomer's first run: builds the controller and runs the regulation bench at 0.45 V and the typical corner, printing its figures (about 8 minutes at 3.7 ms a Newton iteration, twice that on a slower machine) |
| `make whole` | the whole circuit with the tile pipeline at the typical corner, both activities, printing the function and rank figures (about half an hour a run at 3.7 ms an iteration) |
| `make check` | the test command: builds from source, runs the pytest suite, then `signoff run signoff/wurmep.toml` whole (about an hour on eight cores at 3.7 ms an iteration) |
| `make test` | the pytest suite alone |
| `make figures` | every transistor bench at the typical corner |
| `make driver`, `make counter` | the group enable retiming at slow_cold and fast_hot, and the replica counter from every state at every corner; no row names these benches, so CI does not run them |
| `make offset` | the comparator's trip against the DAC's setpoint with 16 mismatch samples at each corner, 48 runs of about 2.3 CPU-minutes; no row names this bench, so CI does not run it |
| `make crossed` | each block's shortest bench once at the crossed corners of `sweeps/crossed.toml`, outside CI ("Crossed corners"), about 75 minutes of one core run by run |
| `make speed`, `make accuracy` | the cost of a 1 us slice of the whole bench with the first cut's and the current integration settings, and the power stage against a tight reference (`CORNERS=typ` for one corner) |
| `python3 sweeps/tile_load.py --timing` | the tile pipeline's load, replica frequency and timing at every corner ("Tile load") |

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one leaf block a file, and the top `wurmep.sp` with the controller as a d_cosim instance |
| `rtl/` | the controller in SystemVerilog and its d_cosim shell |
| `benches/` | the ngspice benches, the shared bench frame and the tile pipeline that loads the whole bench |
| `wurmep/` | measurements in Python and the cycle-level iteration of the regulation loop |
| `tests/` | pytest cases, with their waveform, log and decision inputs in `tests/cases/`, and the Icarus testbench that checks the controller's law against the cycle-level iteration |
| `sweeps/` | design sweeps run by hand, with their results in `doc/` |
| `tools/` | generators of the counter and driver timing benches and of the DAC, and the speed and accuracy runs |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review, sweep results, run times and design failures |
