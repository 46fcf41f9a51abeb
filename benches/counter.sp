wurmep replica counter started from every Gray state (written by tools/make_counter_bench.py)

* One instance for each Gray word, and the prescaler started in state index mod 2, so every
* state of both registers is a start state. The two registers only meet at the prescaler's
* output clock, so their joint start states need not all be run. The counter runs on 0.45 V
* at every corner, and {vdd} only names the corner.
* abstol as in the level_shift bench, because the tie cell's inner nodes carry only leakage
.options method=gear reltol=1e-3 abstol=1e-11 rshunt=1e12

* clock 1.1 times faster than the replica at 0.45 V, as in the tile pipeline's timing check
.param vcount=0.45
.param ring_period={vdd < 1.14 ? 633n : (vdd < 1.26 ? 62.1n : 11.7n)}
.param period={ring_period / 1.1}
.param tstop={(0.5 + 33) * period}
* flop outputs switch in about a 30th of a period, and larger steps cost as many iterations
.param tmax={period / 40}

* supply
vsupply vcount 0 {vcount}

* clock, one buffer for every instance
vclock clock_in 0 pulse(0 {vcount} {period/2} {period/20} {period/20} {period*0.45} {period})
xclock clk clock_in vcount 0 sg13g2_buf_16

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

* start states, on one storage node of each flop
* clk starts low, so every prescaler slave holds its state on net5. Where the prescaler starts
* high the Gray register's clock is high, so its slaves are open and the state is held on the
* masters' net4 instead. One node a flop keeps the operating point short, because on each of
* its iterations ngspice walks every node of the circuit for each .ic node.
.ic v(xcount0.xgray0.net5)=0 v(xcount0.xgray1.net5)=0 v(xcount0.xgray2.net5)=0 v(xcount0.xgray3.net5)=0 v(xcount0.xprescale.net5)=0
.ic v(xcount1.xgray0.net4)={vcount} v(xcount1.xgray1.net4)=0 v(xcount1.xgray2.net4)=0 v(xcount1.xgray3.net4)=0 v(xcount1.xprescale.net5)={vcount}
.ic v(xcount2.xgray0.net5)={vcount} v(xcount2.xgray1.net5)={vcount} v(xcount2.xgray2.net5)=0 v(xcount2.xgray3.net5)=0 v(xcount2.xprescale.net5)=0
.ic v(xcount3.xgray0.net4)=0 v(xcount3.xgray1.net4)={vcount} v(xcount3.xgray2.net4)=0 v(xcount3.xgray3.net4)=0 v(xcount3.xprescale.net5)={vcount}
.ic v(xcount4.xgray0.net5)=0 v(xcount4.xgray1.net5)={vcount} v(xcount4.xgray2.net5)={vcount} v(xcount4.xgray3.net5)=0 v(xcount4.xprescale.net5)=0
.ic v(xcount5.xgray0.net4)={vcount} v(xcount5.xgray1.net4)={vcount} v(xcount5.xgray2.net4)={vcount} v(xcount5.xgray3.net4)=0 v(xcount5.xprescale.net5)={vcount}
.ic v(xcount6.xgray0.net5)={vcount} v(xcount6.xgray1.net5)=0 v(xcount6.xgray2.net5)={vcount} v(xcount6.xgray3.net5)=0 v(xcount6.xprescale.net5)=0
.ic v(xcount7.xgray0.net4)=0 v(xcount7.xgray1.net4)=0 v(xcount7.xgray2.net4)={vcount} v(xcount7.xgray3.net4)=0 v(xcount7.xprescale.net5)={vcount}
.ic v(xcount8.xgray0.net5)=0 v(xcount8.xgray1.net5)=0 v(xcount8.xgray2.net5)={vcount} v(xcount8.xgray3.net5)={vcount} v(xcount8.xprescale.net5)=0
.ic v(xcount9.xgray0.net4)={vcount} v(xcount9.xgray1.net4)=0 v(xcount9.xgray2.net4)={vcount} v(xcount9.xgray3.net4)={vcount} v(xcount9.xprescale.net5)={vcount}
.ic v(xcount10.xgray0.net5)={vcount} v(xcount10.xgray1.net5)={vcount} v(xcount10.xgray2.net5)={vcount} v(xcount10.xgray3.net5)={vcount} v(xcount10.xprescale.net5)=0
.ic v(xcount11.xgray0.net4)=0 v(xcount11.xgray1.net4)={vcount} v(xcount11.xgray2.net4)={vcount} v(xcount11.xgray3.net4)={vcount} v(xcount11.xprescale.net5)={vcount}
.ic v(xcount12.xgray0.net5)=0 v(xcount12.xgray1.net5)={vcount} v(xcount12.xgray2.net5)=0 v(xcount12.xgray3.net5)={vcount} v(xcount12.xprescale.net5)=0
.ic v(xcount13.xgray0.net4)={vcount} v(xcount13.xgray1.net4)={vcount} v(xcount13.xgray2.net4)=0 v(xcount13.xgray3.net4)={vcount} v(xcount13.xprescale.net5)={vcount}
.ic v(xcount14.xgray0.net5)={vcount} v(xcount14.xgray1.net5)=0 v(xcount14.xgray2.net5)=0 v(xcount14.xgray3.net5)={vcount} v(xcount14.xprescale.net5)=0
.ic v(xcount15.xgray0.net4)=0 v(xcount15.xgray1.net4)=0 v(xcount15.xgray2.net4)=0 v(xcount15.xgray3.net4)={vcount} v(xcount15.xprescale.net5)={vcount}

.tran {tmax} {tstop} 0 {tmax}
.save v(g0_0) v(g1_0) v(g2_0) v(g3_0) v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g0_2) v(g1_2) v(g2_2) v(g3_2) v(g0_3) v(g1_3) v(g2_3) v(g3_3) v(g0_4) v(g1_4) v(g2_4) v(g3_4) v(g0_5) v(g1_5) v(g2_5) v(g3_5) v(g0_6) v(g1_6) v(g2_6) v(g3_6) v(g0_7) v(g1_7) v(g2_7) v(g3_7) v(g0_8) v(g1_8) v(g2_8) v(g3_8) v(g0_9) v(g1_9) v(g2_9) v(g3_9) v(g0_10) v(g1_10) v(g2_10) v(g3_10) v(g0_11) v(g1_11) v(g2_11) v(g3_11) v(g0_12) v(g1_12) v(g2_12) v(g3_12) v(g0_13) v(g1_13) v(g2_13) v(g3_13) v(g0_14) v(g1_14) v(g2_14) v(g3_14) v(g0_15) v(g1_15) v(g2_15) v(g3_15)
.meas tran supply_level param='vcount'
.meas tran clock_mhz param='1/period/1e6'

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
