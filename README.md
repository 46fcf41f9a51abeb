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

`bash .ci/run` on a fresh clone of the commit "Resize the comparator for offset, ...", with an empty
HOME and nothing else on the machine, took 70 minutes (4,215 s, the spec check 4,144 s) and ended
SIGNOFF OPEN: lock PASS, faults PASS, spec OPEN with 6 of 23 rows met (function_tt, step_undershoot,
step_recovery, startup, overhead, level_shifter) and every other row in `signoff/pending`. Every run
went to its end, with the 0.2 ns step, except the regulation runs, which CI stops after about a
minute. The commits after this one change only comments and documents.

| Row | Limit | typ | slow_cold | fast_hot | Run time of a run |
|---|---|---|---|---|---|
| function_tt, function | within 15 mV | -0.57 mV (activity 0), -0.95 mV (activity 1) | no figure: the 0.42 V window was marked at both activities (mean errors -1.13 and -1.21 mV) | +0.69 mV (activity 0), -0.96 mV (activity 1) | 3,262 to 4,137 s |
| rank_low (activity 0) | rank agrees | 0.48 V cheaper by 34 % (1,388 against 2,091 fJ a replica cycle), controller ratio 0.651 against 0.664, rank 1 as expected | no figure (marked window); the controller ranked 0.809 against 0.841 simulated | 0.48 V cheaper by 16 % (242 against 287 fJ), 0.830 against 0.842, rank 1 as expected | |
| rank_high (activity 1) | rank agrees | 0.48 V first, 0.42 V costs 22 % more (2,812 against 2,296 fJ), 1.251 against 1.225, rank 0 as expected | no figure (marked window); the controller ranked 1.08 against 1.30 simulated | 0.42 V first, 0.48 V costs 9.3 % more (1,003 against 917 fJ), 1.077 against 1.093, rank 0 as expected | |
| step_undershoot | at most 60 mV | 21.8 mV | 31.0 mV | 16.8 mV | 852 to 1,179 s |
| step_recovery | at most 3 us | 0.69 us | 1.23 us | 0.63 us | |
| release (datasheet) | none | +14.7 mV, never out of the 15 mV band | +23.1 mV, back within 15 mV in 1.32 us | +10.5 mV, never out of the band | |
| startup | at most 20 us | 3.74 us | 2.16 us | 4.47 us | 943 to 1,193 s |
| overhead | at most 12 uW | 10.28 uW at 0.45 V (mean vdd 0.4506 V), 11.73 uW at 0.50 V (0.5003 V) | | | 431 and 497 s |
| level_shifter | 0 lost edges | 0 in 17 counts, replica 5.80 MHz, shifters 0.250 uW | 0, 0.366 MHz, 0.067 uW | 0, 48.5 MHz, 1.53 uW | 27 to 30 s |

In every whole run the controller's N_clk was within two of the replica edges counted in the
waveform (the prescaler divides by two), the group code at the drivers was right in every clk16
cycle, and only the slow_cold 0.42 V windows were marked. The planted level-shifter fault was caught
(faults PASS). The regulation figures come from runs outside CI (below).

### Regulation, outside CI

CI stops the regulation runs after about a minute ("Run time of the transistor benches"), so their
rows stay in `signoff/pending`. These runs went to their end with `signoff sim signoff/wurmep.toml
regulation --corner C --samples 0 --at vset=V` (what `make typical` runs at typ and 0.45 V), one
run a line, up to eight side by side on the eight cores, on a copy of the tree of the commit
"Change the loop law so that the tile's forced cycle settles, ..." (the circuit of this commit). The
efficiency adds the decap's stored energy over the span to the load's power (failure note "The
regulation bench's efficiency left out the decap").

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

At fast_hot the nominal run gives 51.87 %, so the efficiency row still misses there (failure note
"Efficiency at fast_hot below 52 %"). The span of 1 us holds only a few turns of the limit cycle, so
where its ends fall moves the figure by up to about a point. At slow_cold and 0.40 V the ripple at
200 uA is 9.6 mV. With the law before, whose half-unit step fired after eight equal decisions
either way, the same deck gave 22.6 mV, because the window still held the recovery from the load
ramp (failure note "The 200 uA window at 0.40 V and slow_cold held the ramp's recovery"). At
slow_cold and 0.45 V the 150 uA window still opens with vdd 12.2 mV low, so its mean error holds
part of the recovery.

### Regulation with mismatch, outside CI

The three mismatch samples of each regulation row (the kit's local mismatch, seeds 1 to 3) ran to
their end with `signoff sim signoff/wurmep.toml regulation --corner C --samples 3 --at
vset=0.40,0.45,0.50`, one corner a clone of the commit "Add the failure note on the efficiency miss
at fast_hot", the three corners side by side with up to 30 runs on the eight cores, which took 66
minutes in all; a run took 1,538 to 3,238 s of wall time. That circuit had the comparator-clock
trip, the clock input buffer and the comparator before their changes. The worst sample of each row:

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| vdd_error_400 | within 15 mV | +6.02 mV (sample 3) | -3.15 mV (sample 1) | +7.28 mV (sample 3) |
| vdd_error_450 | within 15 mV | -4.44 mV (sample 1) | +3.26 mV (sample 3) | +5.90 mV (sample 3) |
| vdd_error_500 | within 15 mV | -4.52 mV (sample 1) | +1.78 mV (sample 3) | +4.99 mV (sample 3) |
| ripple | at most 25 mV | 21.3 mV (0.40 V, sample 3) | 12.4 mV (0.40 V, sample 1) | 12.8 mV (0.40 V, sample 2) |
| efficiency | at least 52 % | 60.21 % (sample 2) | 67.34 % (sample 1) | 50.27 % (sample 1), missed in all three samples and the nominal run |
| efficiency_typ (stretch) | at least 62 % | 60.21 % (sample 2), missed in every sample and the nominal run | | |
| loop_stability | at most 25 mV | 9.6 mV (0.40 V, sample 1) | 10.3 mV (0.50 V, sample 1) | 9.2 mV (0.40 V, sample 2) |

Three fixed seeds do not bound the comparator's offset spread, so this table does not show the
mean-Vdd rows holding with mismatch. On that circuit 16 samples of the sense path at fast_hot put
the comparator's trip from -13.0 to +8.5 mV off the setpoint, and samples beyond these seeds
regulated more than 15 mV below it. The comparator of this commit spreads with a sigma of 1.27, 1.14
and 1.99 mV at typ, slow_cold and fast_hot, worst -3.0, -3.0 and +3.5 mV in 16 samples a corner
(`make offset`, below).

Each run's figures, samples 1, 2 and 3 (mean error is the worst plateau's):

| Corner, setpoint | Mean error (mV) | Ripple at the last plateau (mV) | Efficiency at 150 uA (%) | Limit cycle at 20 uA (mV) |
|---|---|---|---|---|
| typ, 0.40 V | -4.78, +0.42, +6.02 | 14.2, 11.3, 21.3 | | 9.6, 7.5, 8.0 |
| typ, 0.45 V | -4.44, +3.43, +2.94 | 6.0, 8.4, 8.4 | 60.23, 60.21, 61.85 | 3.7, 6.5, 4.2 |
| typ, 0.50 V | -4.52, +0.98, +2.98 | 14.0, 5.0, 4.1 | | 4.2, 3.7, 4.3 |
| slow_cold, 0.40 V | -3.15, +1.00, +2.46 | 12.4, 10.0, 7.7 | | 6.1, 5.6, 4.0 |
| slow_cold, 0.45 V | -2.88, -1.41, +3.26 | 5.8, 5.6, 6.2 | 67.34, 67.58, 67.48 | 2.8, 2.8, 5.8 |
| slow_cold, 0.50 V | -1.77, -0.88, +1.78 | 2.9, 4.7, 3.4 | | 10.3, 7.6, 9.0 |
| fast_hot, 0.40 V | +2.18, +1.02, +7.28 | 12.7, 12.8, 10.7 | | 6.2, 9.2, 7.4 |
| fast_hot, 0.45 V | +1.58, +1.42, +5.90 | 8.6, 8.2, 11.0 | 50.27, 50.54, 51.10 | 4.9, 4.5, 4.8 |
| fast_hot, 0.50 V | -2.17, +0.88, +4.99 | 7.3, 7.4, 8.0 | | 2.7, 4.0, 3.9 |

The efficiency figures come from copies of the 0.45 V runs' folders, cut at the end of the 150 uA
plateau and run again with the bench's present measure, which adds the decap's stored energy over
the span to the load's power (the runs above had the load's power alone). Without that term the same
runs gave 61.71, 63.89 and 60.43 % at typ and 64.58, 62.74 and 64.10 % at slow_cold: vdd started and
ended the 1 us span at different phases of the limit cycle, and at slow_cold it was still climbing
back from the ramp, by 6 to 12 mV over the span, so the decap took or gave up to 5 uW. The nominal
runs, cut the same way, gave 60.54 % at typ, 67.42 % at slow_cold and 51.53 % at fast_hot. At
fast_hot the array drew 100.2 uW of the 129.4 uW (nominal), and everything else on vin and vref 29.2
uW, against 89.7 of 109.0 uW at typ. Sample 3 sits above the setpoint at every corner, as a
comparator offset of the same sample would.

On the circuit of this commit only fast_hot at 0.45 V was run with its samples (`signoff sim
signoff/wurmep.toml regulation --corner fast_hot --samples 3 --at vset=0.45`, three side by side
with up to six other runs on the machine). Samples 1, 2 and 3 gave 52.01, 51.81 and 52.92 %, so the
efficiency row still misses in one of them, with mean errors of +3.46, -0.95 and +4.29 mV, ripple
8.99, 8.66 and 8.78 mV and limit cycles of 4.77, 4.96 and 4.51 mV.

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
| `make typical` | a newcomer's first run: builds the controller and runs the regulation bench at 0.45 V and the typical corner, printing its figures (15 to 20 minutes) |
| `make whole` | the whole circuit with the tile pipeline at the typical corner, both activities, printing the function and rank figures (about an hour a run) |
| `make check` | the test command: builds from source, runs the pytest suite, then `signoff run signoff/wurmep.toml` whole |
| `make test` | the pytest suite alone |
| `make figures` | every transistor bench at the typical corner |
| `make driver`, `make counter` | the group enable retiming at slow_cold and fast_hot, and the replica counter from every state at every corner; no row names these benches, so CI does not run them |
| `make offset` | the comparator's trip against the DAC's setpoint with 16 mismatch samples at each corner, 48 runs of about 2.3 CPU-minutes; no row names this bench, so CI does not run it |
| `make crossed` | each block's shortest bench once at the crossed corners of `sweeps/crossed.toml`, outside CI ("Crossed corners"), about three hours of one core run by run |
| `make speed`, `make accuracy` | the cost of a 1 us slice of the whole bench with the first cut's and the current integration settings, and the power stage against a tight reference (`CORNERS=typ` for one corner) |
| `python3 sweeps/tile_load.py --timing` | the tile pipeline's load, replica frequency and timing at every corner ("Tile load") |

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one leaf block a file, and the top `wurmep.sp` with the controller as a d_cosim instance |
| `rtl/` | the controller in SystemVerilog and its d_cosim shell |
| `benches/` | the ngspice benches, the shared bench frame and the tile pipeline that loads the whole bench |
| `wurmep/` | measurements in Python and the cycle-level iteration of the regulation loop |
| `tests/` | pytest cases, with their waveform and log inputs in `tests/cases/` |
| `sweeps/` | design sweeps run by hand, with their results in `doc/` |
| `tools/` | generators of the counter and driver timing benches and of the DAC, and the speed and accuracy runs |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review, sweep results, run times and design failures |
