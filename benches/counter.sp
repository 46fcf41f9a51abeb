wurmep replica counter started from every Gray state (written by tools/make_counter_bench.py)

* One instance for each Gray word, with the prescaler started in state index mod 2, so 16 of
* the 32 states are start states and every instance passes through all 32. The counter runs
* on 0.45 V at every corner, and {vdd} only names the corner.
* abstol as in the level_shift bench
.options method=gear reltol=1e-3 abstol=1e-11 rshunt=1e12

* clock 1.1 times faster than the replica at 0.45 V, as in the tile pipeline's timing check
.param vcount=0.45
.param ring_period={vdd < 1.14 ? 633n : (vdd < 1.26 ? 62.1n : 11.7n)}
.param period={ring_period / 1.1}
.param tstop={(0.5 + 33) * period}
* flop outputs switch in about a 30th of a period, and larger steps cost as many iterations
.param tmax={period / 40}

* supplies
* The clock buffer has its own source, so vsupply carries the counters' current alone.
vsupply vcount 0 {vcount}
vbuffer vbuffer_node 0 {vcount}

* clock, one buffer for every instance
vclock clock_in 0 pulse(0 {vcount} {period/2} {period/20} {period/20} {period*0.45} {period})
xclock clk clock_in vbuffer_node 0 sg13g2_buf_16

* counters
xcount0 clk g0_0 g1_0 g2_0 g3_0 vcount 0 replica_counter
xcount1 clk g0_1 g1_1 g2_1 g3_1 vcount 0 replica_counter
xcount2 clk g0_2 g1_2 g2_2 g3_2 vcount 0 replica_counter
xcount3 clk g0_3 g1_3 g2_3 g3_3 vcount 0 replica_counter
xcount4 clk g0_4 g1_4 g2_4 g3_4 vcount 0 replica_counter
xcount5 clk g0_5 g1_5 g2_5 g3_5 vcount 0 replica_counter
xcount6 clk g0_6 g1_6 g2_6 g3_6 vcount 0 replica_counter
xcount7 clk g0_7 g1_7 g2_7 g3_7 vcount 0 replica_counter
xcount8 clk g0_8 g1_8 g2_8 g3_8 vcount 0 replica_counter
xcount9 clk g0_9 g1_9 g2_9 g3_9 vcount 0 replica_counter
xcount10 clk g0_10 g1_10 g2_10 g3_10 vcount 0 replica_counter
xcount11 clk g0_11 g1_11 g2_11 g3_11 vcount 0 replica_counter
xcount12 clk g0_12 g1_12 g2_12 g3_12 vcount 0 replica_counter
xcount13 clk g0_13 g1_13 g2_13 g3_13 vcount 0 replica_counter
xcount14 clk g0_14 g1_14 g2_14 g3_14 vcount 0 replica_counter
xcount15 clk g0_15 g1_15 g2_15 g3_15 vcount 0 replica_counter

* start states, on both storage nodes of each stage
* Instance index starts at count 2 index + index mod 2 with clk low. Slave k holds bit k of the
* count, master 0 holds its complement, and master k > 0 the XOR of bits k and k - 1.
.ic v(xcount0.master0)={vcount} v(xcount0.master1)=0 v(xcount0.master2)=0 v(xcount0.master3)=0 v(xcount0.master4)=0 v(xcount0.slave0)=0 v(xcount0.slave1)=0 v(xcount0.slave2)=0 v(xcount0.slave3)=0 v(xcount0.slave4)=0
.ic v(xcount1.master0)=0 v(xcount1.master1)=0 v(xcount1.master2)={vcount} v(xcount1.master3)=0 v(xcount1.master4)=0 v(xcount1.slave0)={vcount} v(xcount1.slave1)={vcount} v(xcount1.slave2)=0 v(xcount1.slave3)=0 v(xcount1.slave4)=0
.ic v(xcount2.master0)={vcount} v(xcount2.master1)=0 v(xcount2.master2)={vcount} v(xcount2.master3)={vcount} v(xcount2.master4)=0 v(xcount2.slave0)=0 v(xcount2.slave1)=0 v(xcount2.slave2)={vcount} v(xcount2.slave3)=0 v(xcount2.slave4)=0
.ic v(xcount3.master0)=0 v(xcount3.master1)=0 v(xcount3.master2)=0 v(xcount3.master3)={vcount} v(xcount3.master4)=0 v(xcount3.slave0)={vcount} v(xcount3.slave1)={vcount} v(xcount3.slave2)={vcount} v(xcount3.slave3)=0 v(xcount3.slave4)=0
.ic v(xcount4.master0)={vcount} v(xcount4.master1)=0 v(xcount4.master2)=0 v(xcount4.master3)={vcount} v(xcount4.master4)={vcount} v(xcount4.slave0)=0 v(xcount4.slave1)=0 v(xcount4.slave2)=0 v(xcount4.slave3)={vcount} v(xcount4.slave4)=0
.ic v(xcount5.master0)=0 v(xcount5.master1)=0 v(xcount5.master2)={vcount} v(xcount5.master3)={vcount} v(xcount5.master4)={vcount} v(xcount5.slave0)={vcount} v(xcount5.slave1)={vcount} v(xcount5.slave2)=0 v(xcount5.slave3)={vcount} v(xcount5.slave4)=0
.ic v(xcount6.master0)={vcount} v(xcount6.master1)=0 v(xcount6.master2)={vcount} v(xcount6.master3)=0 v(xcount6.master4)={vcount} v(xcount6.slave0)=0 v(xcount6.slave1)=0 v(xcount6.slave2)={vcount} v(xcount6.slave3)={vcount} v(xcount6.slave4)=0
.ic v(xcount7.master0)=0 v(xcount7.master1)=0 v(xcount7.master2)=0 v(xcount7.master3)=0 v(xcount7.master4)={vcount} v(xcount7.slave0)={vcount} v(xcount7.slave1)={vcount} v(xcount7.slave2)={vcount} v(xcount7.slave3)={vcount} v(xcount7.slave4)=0
.ic v(xcount8.master0)={vcount} v(xcount8.master1)=0 v(xcount8.master2)=0 v(xcount8.master3)=0 v(xcount8.master4)={vcount} v(xcount8.slave0)=0 v(xcount8.slave1)=0 v(xcount8.slave2)=0 v(xcount8.slave3)=0 v(xcount8.slave4)={vcount}
.ic v(xcount9.master0)=0 v(xcount9.master1)=0 v(xcount9.master2)={vcount} v(xcount9.master3)=0 v(xcount9.master4)={vcount} v(xcount9.slave0)={vcount} v(xcount9.slave1)={vcount} v(xcount9.slave2)=0 v(xcount9.slave3)=0 v(xcount9.slave4)={vcount}
.ic v(xcount10.master0)={vcount} v(xcount10.master1)=0 v(xcount10.master2)={vcount} v(xcount10.master3)={vcount} v(xcount10.master4)={vcount} v(xcount10.slave0)=0 v(xcount10.slave1)=0 v(xcount10.slave2)={vcount} v(xcount10.slave3)=0 v(xcount10.slave4)={vcount}
.ic v(xcount11.master0)=0 v(xcount11.master1)=0 v(xcount11.master2)=0 v(xcount11.master3)={vcount} v(xcount11.master4)={vcount} v(xcount11.slave0)={vcount} v(xcount11.slave1)={vcount} v(xcount11.slave2)={vcount} v(xcount11.slave3)=0 v(xcount11.slave4)={vcount}
.ic v(xcount12.master0)={vcount} v(xcount12.master1)=0 v(xcount12.master2)=0 v(xcount12.master3)={vcount} v(xcount12.master4)=0 v(xcount12.slave0)=0 v(xcount12.slave1)=0 v(xcount12.slave2)=0 v(xcount12.slave3)={vcount} v(xcount12.slave4)={vcount}
.ic v(xcount13.master0)=0 v(xcount13.master1)=0 v(xcount13.master2)={vcount} v(xcount13.master3)={vcount} v(xcount13.master4)=0 v(xcount13.slave0)={vcount} v(xcount13.slave1)={vcount} v(xcount13.slave2)=0 v(xcount13.slave3)={vcount} v(xcount13.slave4)={vcount}
.ic v(xcount14.master0)={vcount} v(xcount14.master1)=0 v(xcount14.master2)={vcount} v(xcount14.master3)=0 v(xcount14.master4)=0 v(xcount14.slave0)=0 v(xcount14.slave1)=0 v(xcount14.slave2)={vcount} v(xcount14.slave3)={vcount} v(xcount14.slave4)={vcount}
.ic v(xcount15.master0)=0 v(xcount15.master1)=0 v(xcount15.master2)=0 v(xcount15.master3)=0 v(xcount15.master4)=0 v(xcount15.slave0)={vcount} v(xcount15.slave1)={vcount} v(xcount15.slave2)={vcount} v(xcount15.slave3)={vcount} v(xcount15.slave4)={vcount}

.tran {tmax} {tstop} 0 {tmax}
.save v(g0_0) v(g1_0) v(g2_0) v(g3_0) v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g0_2) v(g1_2) v(g2_2) v(g3_2) v(g0_3) v(g1_3) v(g2_3) v(g3_3) v(g0_4) v(g1_4) v(g2_4) v(g3_4) v(g0_5) v(g1_5) v(g2_5) v(g3_5) v(g0_6) v(g1_6) v(g2_6) v(g3_6) v(g0_7) v(g1_7) v(g2_7) v(g3_7) v(g0_8) v(g1_8) v(g2_8) v(g3_8) v(g0_9) v(g1_9) v(g2_9) v(g3_9) v(g0_10) v(g1_10) v(g2_10) v(g3_10) v(g0_11) v(g1_11) v(g2_11) v(g3_11) v(g0_12) v(g1_12) v(g2_12) v(g3_12) v(g0_13) v(g1_13) v(g2_13) v(g3_13) v(g0_14) v(g1_14) v(g2_14) v(g3_14) v(g0_15) v(g1_15) v(g2_15) v(g3_15) i(vsupply)
.meas tran supply_level param='vcount'
.meas tran clock_mhz param='1/period/1e6'
* current of one counter, over the second half of the run
.meas tran supply_charge integ i(vsupply) from={tstop/2} to={tstop}
.meas tran counter_current_na param='-supply_charge/(tstop/2)/16*1e9'

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata counter.txt v(g0_0) v(g1_0) v(g2_0) v(g3_0) v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g0_2) v(g1_2) v(g2_2) v(g3_2) v(g0_3) v(g1_3) v(g2_3) v(g3_3) v(g0_4) v(g1_4) v(g2_4) v(g3_4) v(g0_5) v(g1_5) v(g2_5) v(g3_5) v(g0_6) v(g1_6) v(g2_6) v(g3_6) v(g0_7) v(g1_7) v(g2_7) v(g3_7) v(g0_8) v(g1_8) v(g2_8) v(g3_8) v(g0_9) v(g1_9) v(g2_9) v(g3_9) v(g0_10) v(g1_10) v(g2_10) v(g3_10) v(g0_11) v(g1_11) v(g2_11) v(g3_11) v(g0_12) v(g1_12) v(g2_12) v(g3_12) v(g0_13) v(g1_13) v(g2_13) v(g3_13) v(g0_14) v(g1_14) v(g2_14) v(g3_14) v(g0_15) v(g1_15) v(g2_15) v(g3_15)
* leave here, or batch mode runs the netlist's .tran a second time
quit
.endc
.end
