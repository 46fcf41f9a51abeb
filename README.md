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
decision, or half a unit once eight equal decisions have come in a row, which the cycle-level
iteration in `wurmep/loop.py` chose over the whole unit first planned (see the failure note "Loop
rings after the load step with a whole-unit coarse step"). At reset release one comparator decision
against code 0 (0.40 V) chooses the start. With vdd already above 0.40 V the DAC goes straight to the
target. From below it the code ramps one code every four clk16 cycles, and N_int stays under 8 units
until the first reversal or until 16 decisions in a row have asked for more.

After every setpoint change the controller waits at least two REFCLK periods and until the loop
has settled, then measures a window of eight REFCLK periods whose ends snap to the next move of the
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

All figures below come from the schematic (no part is drawn yet), at the corner's nominal models
without mismatch, from runs made on 2026-12-20 on the circuit of this commit. "Run" names the
command. `build/long.toml` is the sign-off configuration with its run limits raised, as
`make long-config` writes it (the runs below used a copy of it under another name, which differs only
in its output folder). Up to ten runs shared the machine's eight cores, so the wall times are
those of a loaded machine. The regulation bench gives its first plateau more time at 0.50 V since
the failure note "The first plateau at 0.50 V measured the start, not the limit cycle"; its decks at
0.40 and 0.45 V are the same as before. The runs at 0.40 and 0.50 V were made from a copy of the
previous commit (the same circuit) carrying this regulation bench, at 0.40 V in an earlier draft of
it that gives the same deck there.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| level_shifter | 0 lost edges | 0 lost edges in 18 counts; replica 5.80 MHz, shifters 0.264 uW | typ | `signoff sim signoff/wurmep.toml level_shift --corner typ --samples 0` (68 s) |
| level_shifter | 0 lost edges | 0 lost edges in 18 counts; replica 0.366 MHz, shifters 0.074 uW | slow_cold | the same with `--corner slow_cold` (82 s) |
| level_shifter | 0 lost edges | 0 lost edges in 18 counts; replica 48.5 MHz, shifters 1.60 uW | fast_hot | the same with `--corner fast_hot` (74 s) |
| overhead | at most 12 uW | 10.55 uW, mean vdd 0.4501 V | typ | `signoff sim build/long.toml overhead --corner typ` (18 min) |
| step_undershoot | at most 60 mV | 19.5 mV | typ | `signoff sim build/long.toml load_step --corner typ` (26 min) |
| step_undershoot | at most 60 mV | 41.8 mV | slow_cold | the same with `--corner slow_cold,fast_hot` (25 min) |
| step_undershoot | at most 60 mV | 10.2 mV | fast_hot | the same run (44 min) |
| step_recovery | at most 3 us | 0.79 us | typ | the load_step run at typ |
| step_recovery | at most 3 us | 1.45 us | slow_cold | the load_step run at slow_cold |
| step_recovery | at most 3 us | 0 us (vdd never left the 15 mV band) | fast_hot | the load_step run at fast_hot |
| vdd_error_450 | within 15 mV | -0.48 mV at 20 uA, -1.69 mV at 150 uA, -2.27 mV at 200 uA (worst -2.27 mV) | typ, 0.45 V | `signoff sim build/long.toml regulation --corner typ --samples 0 --at vset=0.45` (65 min) |
| ripple | at most 25 mV | 9.6 mV peak-to-peak at 200 uA | typ, 0.45 V | the same run |
| efficiency, efficiency_typ | at least 52 %, stretch 62 % | 63.5 % at 150 uA (67.2 uW out of 106.0 uW) | typ, 0.45 V | the same run |
| loop_stability | at most 25 mV | 4.2 mV peak-to-peak at 20 uA | typ, 0.45 V | the same run |
| vdd_error_400 | within 15 mV | -0.40 mV at 20 uA, -2.22 mV at 200 uA (worst -2.22 mV) | typ, 0.40 V | `signoff sim build/long.toml regulation --corner typ --samples 0 --at vset=0.40` (34 min) |
| ripple | at most 25 mV | 13.1 mV peak-to-peak at 200 uA | typ, 0.40 V | the same run |
| loop_stability | at most 25 mV | 6.5 mV peak-to-peak at 20 uA | typ, 0.40 V | the same run |
| vdd_error_500 | within 15 mV | -2.85 mV at 20 uA, -1.17 mV at 100 uA (worst -2.85 mV) | typ, 0.50 V | the same command with `--at vset=0.50` (48 min) |
| loop_stability | at most 25 mV | 10.3 mV peak-to-peak at 20 uA | typ, 0.50 V | the same run |
| vdd_error_400 | within 15 mV | -0.77 mV at 20 uA, -0.11 mV at 200 uA (worst -0.77 mV) | slow_cold, 0.40 V | `signoff sim build/long.toml regulation --corner slow_cold --samples 0 --at vset=0.40` (37 min) |
| ripple | at most 25 mV | 18.3 mV peak-to-peak at 200 uA | slow_cold, 0.40 V | the same run |
| loop_stability | at most 25 mV | 4.2 mV peak-to-peak at 20 uA | slow_cold, 0.40 V | the same run |
| vdd_error_400 | within 15 mV | -0.36 mV at 20 uA, -2.26 mV at 200 uA (worst -2.26 mV) | fast_hot, 0.40 V | the same command with `--corner fast_hot` (40 min) |
| ripple | at most 25 mV | 17.7 mV peak-to-peak at 200 uA | fast_hot, 0.40 V | the same run |
| loop_stability | at most 25 mV | 6.6 mV peak-to-peak at 20 uA | fast_hot, 0.40 V | the same run |
| vdd_error_500 | within 15 mV | +0.01 mV at 20 uA, -0.98 mV at 100 uA (worst -0.98 mV) | fast_hot, 0.50 V | the same command with `--corner fast_hot --at vset=0.50` (94 min) |
| loop_stability | at most 25 mV | 5.9 mV peak-to-peak at 20 uA | fast_hot, 0.50 V | the same run |
| vdd_error_450, vdd_error_500, efficiency, and ripple and loop_stability there | as above | no figure: the runs stopped with "timestep too small" at 2.49 us (0.45 V) and 0.93 us (0.50 V) | slow_cold | the same command with `--at vset=0.45` and `--at vset=0.50` |
| function_tt, function, rank_high, rank_low | within 15 mV, rank agrees | no figure of the bench: with the benches' settings the run at activity 0 stopped with "timestep too small" at 7.67 us. Two runs with a 0.25 ns step limit added (not the benches' settings) reached 24 us without a stop, but the second window had not closed by then, so the bench now stops itself after ranking and runs up to 27 us (failure note "The whole bench ended before its second window closed"). Up to 24 us they gave a mean error of -0.51 and -0.66 mV (activity 0) and -0.93 and -1.66 mV (activity 1) in the two windows, the second one incomplete | typ | copies of `signoff sim build/long.toml whole --corner typ` with `.tran 1n {tstop} 0 0.25n`, 2.6 and 2.8 hours |
| startup, the regulation rows at fast_hot and 0.45 V, the whole bench at slow_cold and fast_hot, and mismatch | as specified | not run to their end on this circuit outside CI | | |

CI (`bash .ci/run`) runs every bench that a row uses, at every corner and sample. It stops the
regulation, startup and whole runs after 5 minutes (15 with signoff's patience), because each needs
34 minutes to 2.5 hours, so those rows stay open in `signoff/pending` with their cost; "Run time of
the transistor benches" has the figures. A run of `.ci/run` on a fresh clone of the commit "Record
what step limits and trtol 7 do to the divergences and the cost, read with the probe model", with
an empty HOME and two long
runs of the whole bench sharing the machine, took 62 minutes (3,731 s) and ended SIGNOFF OPEN: lock
PASS, faults PASS (the planted level-shifter fault caught), spec OPEN with level_shifter, overhead,
step_undershoot and step_recovery met with the figures above (overhead 20 minutes, load_step about
45 minutes at fast_hot) and every other row in `signoff/pending`. Later commits add pytest cases
and a control-block fallback to the stall probe (`make test`: 126 passed), make the whole bench
stop itself after ranking (its deck was checked to start under `signoff sim`; CI stops it after 5
minutes as before), and change documents. CI was not run again on them.

The regulation loop's law was fixed on the cycle-level iteration of the charge balance
(`wurmep/loop.py`, a model, not the transistors): over the three corners and one or two cycles of
delay it gives at most 20.9 mV of ripple at 200 uA, 33 mV of undershoot and 1.3 us of recovery for
the 20 to 100 uA step (`pytest tests/test_loop.py`).

## Using it

The tools are the machine's: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator (through
ngspice's `vlnggen` script, for the controller's d_cosim library) and Python 3 with numpy, scipy and
pytest. The sign-off is `signoff`, a tool this project needs and does not contain. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | a newcomer's first run: builds the controller and runs the regulation bench at 0.45 V and the typical corner, printing its figures (about 15 minutes) |
| `make whole` | the whole circuit with the tile pipeline at the typical corner, both activities, printing the function and rank figures (about an hour a run) |
| `make check` | the test command: builds from source, runs the pytest suite, then `signoff run signoff/wurmep.toml` whole |
| `make test` | the pytest suite alone |
| `make figures` | every transistor bench at the typical corner |
| `make driver`, `make counter` | the group enable retiming at slow_cold and fast_hot, and the replica counter from every state at every corner; no row names these benches, so CI does not run them |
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
