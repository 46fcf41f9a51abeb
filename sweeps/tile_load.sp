Tile pipeline with the replica, its counter and the shifters on a fixed vdd

* Run through sweeps/tile_load.py, which sets the corner's models and the parameters below.
* With check_period above 0 the deck instead clocks the tile alone from a pulse source of that
* period and counts the cycles in which a flop missed its toggle. With cap_clock at 0 or 1 it holds
* the tile's clock at that level and takes the tile's capacitance on vdd from a 10 kHz AC run.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.temp 27
.param vdd = 1.20
.param vtile = 0.42
.param activity = 1
.param check_period = 0
.param cap_clock = -1
* the control block sees these
.csparam vtile = {vtile}
.csparam check_period = {check_period}
.csparam cap_clock = {cap_clock}

.include ../spice/replica.sp
.include ../spice/replica_counter.sp
.include ../spice/level_shifter.sp
.include ../benches/tile_pipeline.sp

.options method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 klu

* replica period at 0.42 and 0.48 V from the replica frequency table, by corner
.param ring_period = {vdd < 1.14 ? (vtile < 0.45 ? 1.52u : 276n) : (vdd < 1.26 ? (vtile < 0.45 ? 112n : 36.9n) : (vtile < 0.45 ? 16.2n : 8.77n))}
.param tmax = {ring_period / 160}
.param tstop = {16 * ring_period}

vtile_source vtile_node 0 dc {vtile} ac 1
vin_source vin 0 {vdd}
ract_high vtile_node act {activity > 0.5 ? 1k : 1e12}
ract_low act 0 {activity > 0.5 ? 1e12 : 1k}

.if (check_period > 0)

* tile alone on a pulse clock, edges 3 % of the period like tile_clk
vcheck clock 0 pulse(0 {vtile} {check_period} {0.03 * check_period} {0.03 * check_period} {0.47 * check_period} {check_period})
xtile clock act vtile_node 0 tile_pipeline
.tran {check_period / 160} {30 * check_period} 0 {check_period / 160}
.save v(clock) v(xtile.q0) v(xtile.q1)

.elseif (cap_clock >= 0)

* tile alone with its clock held, for the capacitance on vdd
vhold clock 0 {cap_clock * vtile}
xtile clock act vtile_node 0 tile_pipeline
.save i(vtile_source)

.else

* replica, counter and shifters
xrep tile_clk vtile_node 0 replica
xcount tile_clk g0 g1 g2 g3 vtile_node 0 replica_counter
xshift0 g0 s0 vtile_node vin 0 level_shifter
xshift1 g1 s1 vtile_node vin 0 level_shifter
xshift2 g2 s2 vtile_node vin 0 level_shifter
xshift3 g3 s3 vtile_node vin 0 level_shifter
xload0 y0 s0 vin 0 sg13g2_inv_1
xload1 y1 s1 vin 0 sg13g2_inv_1
xload2 y2 s2 vin 0 sg13g2_inv_1
xload3 y3 s3 vin 0 sg13g2_inv_1
xtile tile_clk act vtile_node 0 tile_pipeline

* running start of the ring and the counter, as in the level_shift bench
.ic v(xrep.n1)={vtile} v(xrep.n2)={vtile} v(xrep.n3)=0
.ic v(xcount.stage)=0 v(xcount.xprescale.net5)=0
.ic v(g0)=0 v(xcount.xgray0.net5)=0
.ic v(g1)=0 v(xcount.xgray1.net5)=0
.ic v(g2)=0 v(xcount.xgray2.net5)=0
.ic v(g3)=0 v(xcount.xgray3.net5)=0

.tran {tmax} {tstop} 0 {tmax}
.save v(tile_clk) i(vtile_source)

.endif

.control
set num_threads=1
if cap_clock >= 0
  * the leakage is real, the capacitance imaginary, at 10 kHz
  op
  let static_ua = -i(vtile_source) * 1e6
  echo static_ua = $&static_ua
  ac lin 1 10k 10k
  let capacitance_pf = imag(-i(vtile_source)) / (2 * pi * 1e4) * 1e12
  echo capacitance_pf = $&capacitance_pf
  quit
end
run
rusage totiter
let half = vtile / 2
if check_period > 0
  * sample both flops just before each rising clock edge after the first five
  let missed = 0
  let cycle = 5
  let period = check_period
  while cycle < 29
    let sample = cycle * period
    meas tran q0_now find v(xtile.q0) at=$&sample
    meas tran q1_now find v(xtile.q1) at=$&sample
    let sample = (cycle - 1) * period
    meas tran q0_before find v(xtile.q0) at=$&sample
    if abs(q0_now - q0_before) < half
      let missed = missed + 1
    end
    if abs(q1_now - q0_before) > half
      let missed = missed + 1
    end
    let cycle = cycle + 1
  end
  echo missed_toggles = $&missed
else
  * ten whole replica periods after three of start-up
  meas tran time_start when v(tile_clk)=$&half rise=4
  meas tran time_end when v(tile_clk)=$&half rise=14
  meas tran charge integ i(vtile_source) from=$&time_start to=$&time_end
  let current_ua = -charge / (time_end - time_start) * 1e6
  let frequency_mhz = 10 / (time_end - time_start) / 1e6
  let cycle_charge_pc = -charge / 10 * 1e12
  echo current_ua = $&current_ua
  echo frequency_mhz = $&frequency_mhz
  echo cycle_charge_pc = $&cycle_charge_pc
end
quit
.endc
.end
