Replica Gray count through the level shifters, vdd domain at vtile

* abstol as in the bench frame. The tie cells' inner nodes carry only leakage, and at slow_cold
* with the default 1 pA Newton stalled on the replica's tie-low output.
.options method=gear reltol=1e-3 abstol=1e-11 rshunt=1e12

* run length and step by corner
* The corner is known here only by its Vin. ring_period is the replica's period at 0.40 V (2.73 us at
* slow_cold, 172 ns at typ, 20.6 ns at fast_hot). 16 Gray counts, all four bits both ways, take 32
* replica cycles, and 36 leave room for the shifters' lag and for a ring a few percent slower.
.param ring_period={vdd < 1.14 ? 2.73u : (vdd < 1.26 ? 172n : 20.6n)}
.param tstop={36 * ring_period}
* tile_clk falls in about 3 % of a period at every corner, so this keeps four steps on each edge
.param tmax={ring_period / 160}

* supplies, both at their level from the start
vtile_source vtile_node 0 {vtile}
vin_source vin 0 {vdd}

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

* running start
* The ring starts with its falling edge on n1 (n1 = n2 = high, n3 = low), so it skips the slow
* escape from its balanced point. The counter starts at count 0 with tile_clk low, which puts
* every slave and masters 1 to 4 at 0 and master 0 at 1.
.ic v(xrep.n1)={vtile} v(xrep.n2)={vtile} v(xrep.n3)=0
.ic v(xcount.master0)={vtile} v(xcount.master1)=0 v(xcount.master2)=0 v(xcount.master3)=0 v(xcount.master4)=0
.ic v(xcount.slave0)=0 v(xcount.slave1)=0 v(xcount.slave2)=0 v(xcount.slave3)=0 v(xcount.slave4)=0

.tran {tmax} {tstop} 0 {tmax}
.save v(tile_clk) v(g0) v(g1) v(g2) v(g3) v(s0) v(s1) v(s2) v(s3) i(vin_source)

* replica frequency over ten periods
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
rusage all
wrdata level_shift.txt v(g0) v(g1) v(g2) v(g3) v(s0) v(s1) v(s2) v(s3)
* leave here, or batch mode runs the netlist's .tran a second time
quit
.endc
.end
