Replica Gray count through the level shifters, vdd domain at vtile

.options method=gear reltol=1e-3 rshunt=1e12

* 16 Gray counts, all four bits both ways, take 64 replica cycles at 0.40 V: about 175 us at
* slow_cold (0.37 MHz, after a start of about 6 us), 11 us at typ and 1.3 us at fast_hot. The corner
* is known here only by its Vin.
.param tstop={vdd < 1.14 ? 200u : (vdd < 1.26 ? 14u : 2u)}

* supplies
vtile_source tile_source 0 pwl(0 0 100n {vtile})
rtile tile_source vtile_node 10
ctile vtile_node 0 1n
vin_source vin_source 0 {vdd}
rin vin_source vin 1

* replica, counter and shifters
xrep tile_clk vtile_node 0 replica
xcount tile_clk g0 g1 g2 g3 vtile_node 0 replica_counter
xshift0 g0 s0 vtile_node vin 0 level_shifter
xshift1 g1 s1 vtile_node vin 0 level_shifter
xshift2 g2 s2 vtile_node vin 0 level_shifter
xshift3 g3 s3 vtile_node vin 0 level_shifter

* one digital input on each output
xload0 y0 s0 vin 0 sg13g2_inv_1
xload1 y1 s1 vin 0 sg13g2_inv_1
xload2 y2 s2 vin 0 sg13g2_inv_1
xload3 y3 s3 vin 0 sg13g2_inv_1

.tran 1n {tstop}
.save v(tile_clk) v(g0) v(g1) v(g2) v(g3) v(s0) v(s1) v(s2) v(s3) i(vin_source)

* replica frequency over ten periods after start-up, which is slow at slow_cold
.meas tran tstart when v(tile_clk)={vtile/2} rise=20
.meas tran tend when v(tile_clk)={vtile/2} rise=30
.meas tran freq_mhz param='10/(tend-tstart)/1e6'
.meas tran tile_level param='vtile'
.meas tran supply_level param='vdd'

* shifter power from vin over the second half of the run
.meas tran vin_charge integ i(vin_source) from={tstop/2} to={tstop}
.meas tran shifter_power_uw param='-vin_charge*vdd/(tstop/2)*1e6'

.control
set wr_singlescale
set wr_vecnames
run
wrdata level_shift.txt v(g0) v(g1) v(g2) v(g3) v(s0) v(s1) v(s2) v(s3)
* leave here, or batch mode runs the netlist's .tran a second time
quit
.endc
.end
