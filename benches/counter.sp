wurmep replica counter started from every Gray state (written by tools/make_counter_bench.py)

* One instance for each Gray word, and the prescaler started in state index mod 4, so every
* state of both registers is a start state. The two registers only meet at the prescaler's
* output clock, so their joint start states need not all be run. The counter runs on 0.45 V
* at every corner, so {vdd} is not used.
.options method=gear reltol=1e-3 rshunt=1e12
.param vcount=0.45 period=200n

* supply
vsupply supply 0 {vcount}
rsupply supply vcount 1
cdecap vcount 0 100p

* clock, one buffer for every instance
vclock clock_source 0 pulse(0 {vcount} 50n 2n 2n {period/2-2n} {period})
rclock clock_source clock_in 1k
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

* start states, on each flop's output and its slave latch
.ic v(g0_0)=0 v(xcount0.xgray0.net5)=0
.ic v(g1_0)=0 v(xcount0.xgray1.net5)=0
.ic v(g2_0)=0 v(xcount0.xgray2.net5)=0
.ic v(g3_0)=0 v(xcount0.xgray3.net5)=0
.ic v(xcount0.stage0)=0 v(xcount0.xprescale0.net5)=0
.ic v(xcount0.stage1)=0 v(xcount0.xprescale1.net5)=0
.ic v(g0_1)=0.45 v(xcount1.xgray0.net5)=0.45
.ic v(g1_1)=0 v(xcount1.xgray1.net5)=0
.ic v(g2_1)=0 v(xcount1.xgray2.net5)=0
.ic v(g3_1)=0 v(xcount1.xgray3.net5)=0
.ic v(xcount1.stage0)=0.45 v(xcount1.xprescale0.net5)=0.45
.ic v(xcount1.stage1)=0 v(xcount1.xprescale1.net5)=0
.ic v(g0_2)=0.45 v(xcount2.xgray0.net5)=0.45
.ic v(g1_2)=0.45 v(xcount2.xgray1.net5)=0.45
.ic v(g2_2)=0 v(xcount2.xgray2.net5)=0
.ic v(g3_2)=0 v(xcount2.xgray3.net5)=0
.ic v(xcount2.stage0)=0 v(xcount2.xprescale0.net5)=0
.ic v(xcount2.stage1)=0.45 v(xcount2.xprescale1.net5)=0.45
.ic v(g0_3)=0 v(xcount3.xgray0.net5)=0
.ic v(g1_3)=0.45 v(xcount3.xgray1.net5)=0.45
.ic v(g2_3)=0 v(xcount3.xgray2.net5)=0
.ic v(g3_3)=0 v(xcount3.xgray3.net5)=0
.ic v(xcount3.stage0)=0.45 v(xcount3.xprescale0.net5)=0.45
.ic v(xcount3.stage1)=0.45 v(xcount3.xprescale1.net5)=0.45
.ic v(g0_4)=0 v(xcount4.xgray0.net5)=0
.ic v(g1_4)=0.45 v(xcount4.xgray1.net5)=0.45
.ic v(g2_4)=0.45 v(xcount4.xgray2.net5)=0.45
.ic v(g3_4)=0 v(xcount4.xgray3.net5)=0
.ic v(xcount4.stage0)=0 v(xcount4.xprescale0.net5)=0
.ic v(xcount4.stage1)=0 v(xcount4.xprescale1.net5)=0
.ic v(g0_5)=0.45 v(xcount5.xgray0.net5)=0.45
.ic v(g1_5)=0.45 v(xcount5.xgray1.net5)=0.45
.ic v(g2_5)=0.45 v(xcount5.xgray2.net5)=0.45
.ic v(g3_5)=0 v(xcount5.xgray3.net5)=0
.ic v(xcount5.stage0)=0.45 v(xcount5.xprescale0.net5)=0.45
.ic v(xcount5.stage1)=0 v(xcount5.xprescale1.net5)=0
.ic v(g0_6)=0.45 v(xcount6.xgray0.net5)=0.45
.ic v(g1_6)=0 v(xcount6.xgray1.net5)=0
.ic v(g2_6)=0.45 v(xcount6.xgray2.net5)=0.45
.ic v(g3_6)=0 v(xcount6.xgray3.net5)=0
.ic v(xcount6.stage0)=0 v(xcount6.xprescale0.net5)=0
.ic v(xcount6.stage1)=0.45 v(xcount6.xprescale1.net5)=0.45
.ic v(g0_7)=0 v(xcount7.xgray0.net5)=0
.ic v(g1_7)=0 v(xcount7.xgray1.net5)=0
.ic v(g2_7)=0.45 v(xcount7.xgray2.net5)=0.45
.ic v(g3_7)=0 v(xcount7.xgray3.net5)=0
.ic v(xcount7.stage0)=0.45 v(xcount7.xprescale0.net5)=0.45
.ic v(xcount7.stage1)=0.45 v(xcount7.xprescale1.net5)=0.45
.ic v(g0_8)=0 v(xcount8.xgray0.net5)=0
.ic v(g1_8)=0 v(xcount8.xgray1.net5)=0
.ic v(g2_8)=0.45 v(xcount8.xgray2.net5)=0.45
.ic v(g3_8)=0.45 v(xcount8.xgray3.net5)=0.45
.ic v(xcount8.stage0)=0 v(xcount8.xprescale0.net5)=0
.ic v(xcount8.stage1)=0 v(xcount8.xprescale1.net5)=0
.ic v(g0_9)=0.45 v(xcount9.xgray0.net5)=0.45
.ic v(g1_9)=0 v(xcount9.xgray1.net5)=0
.ic v(g2_9)=0.45 v(xcount9.xgray2.net5)=0.45
.ic v(g3_9)=0.45 v(xcount9.xgray3.net5)=0.45
.ic v(xcount9.stage0)=0.45 v(xcount9.xprescale0.net5)=0.45
.ic v(xcount9.stage1)=0 v(xcount9.xprescale1.net5)=0
.ic v(g0_10)=0.45 v(xcount10.xgray0.net5)=0.45
.ic v(g1_10)=0.45 v(xcount10.xgray1.net5)=0.45
.ic v(g2_10)=0.45 v(xcount10.xgray2.net5)=0.45
.ic v(g3_10)=0.45 v(xcount10.xgray3.net5)=0.45
.ic v(xcount10.stage0)=0 v(xcount10.xprescale0.net5)=0
.ic v(xcount10.stage1)=0.45 v(xcount10.xprescale1.net5)=0.45
.ic v(g0_11)=0 v(xcount11.xgray0.net5)=0
.ic v(g1_11)=0.45 v(xcount11.xgray1.net5)=0.45
.ic v(g2_11)=0.45 v(xcount11.xgray2.net5)=0.45
.ic v(g3_11)=0.45 v(xcount11.xgray3.net5)=0.45
.ic v(xcount11.stage0)=0.45 v(xcount11.xprescale0.net5)=0.45
.ic v(xcount11.stage1)=0.45 v(xcount11.xprescale1.net5)=0.45
.ic v(g0_12)=0 v(xcount12.xgray0.net5)=0
.ic v(g1_12)=0.45 v(xcount12.xgray1.net5)=0.45
.ic v(g2_12)=0 v(xcount12.xgray2.net5)=0
.ic v(g3_12)=0.45 v(xcount12.xgray3.net5)=0.45
.ic v(xcount12.stage0)=0 v(xcount12.xprescale0.net5)=0
.ic v(xcount12.stage1)=0 v(xcount12.xprescale1.net5)=0
.ic v(g0_13)=0.45 v(xcount13.xgray0.net5)=0.45
.ic v(g1_13)=0.45 v(xcount13.xgray1.net5)=0.45
.ic v(g2_13)=0 v(xcount13.xgray2.net5)=0
.ic v(g3_13)=0.45 v(xcount13.xgray3.net5)=0.45
.ic v(xcount13.stage0)=0.45 v(xcount13.xprescale0.net5)=0.45
.ic v(xcount13.stage1)=0 v(xcount13.xprescale1.net5)=0
.ic v(g0_14)=0.45 v(xcount14.xgray0.net5)=0.45
.ic v(g1_14)=0 v(xcount14.xgray1.net5)=0
.ic v(g2_14)=0 v(xcount14.xgray2.net5)=0
.ic v(g3_14)=0.45 v(xcount14.xgray3.net5)=0.45
.ic v(xcount14.stage0)=0 v(xcount14.xprescale0.net5)=0
.ic v(xcount14.stage1)=0.45 v(xcount14.xprescale1.net5)=0.45
.ic v(g0_15)=0 v(xcount15.xgray0.net5)=0
.ic v(g1_15)=0 v(xcount15.xgray1.net5)=0
.ic v(g2_15)=0 v(xcount15.xgray2.net5)=0
.ic v(g3_15)=0.45 v(xcount15.xgray3.net5)=0.45
.ic v(xcount15.stage0)=0.45 v(xcount15.xprescale0.net5)=0.45
.ic v(xcount15.stage1)=0.45 v(xcount15.xprescale1.net5)=0.45

.tran 1n 26450n
.save v(g0_0) v(g1_0) v(g2_0) v(g3_0) v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g0_2) v(g1_2) v(g2_2) v(g3_2) v(g0_3) v(g1_3) v(g2_3) v(g3_3) v(g0_4) v(g1_4) v(g2_4) v(g3_4) v(g0_5) v(g1_5) v(g2_5) v(g3_5) v(g0_6) v(g1_6) v(g2_6) v(g3_6) v(g0_7) v(g1_7) v(g2_7) v(g3_7) v(g0_8) v(g1_8) v(g2_8) v(g3_8) v(g0_9) v(g1_9) v(g2_9) v(g3_9) v(g0_10) v(g1_10) v(g2_10) v(g3_10) v(g0_11) v(g1_11) v(g2_11) v(g3_11) v(g0_12) v(g1_12) v(g2_12) v(g3_12) v(g0_13) v(g1_13) v(g2_13) v(g3_13) v(g0_14) v(g1_14) v(g2_14) v(g3_14) v(g0_15) v(g1_15) v(g2_15) v(g3_15)
.meas tran supply_level param='vcount'

.control
set wr_singlescale
set wr_vecnames
run
wrdata counter.txt v(g0_0) v(g1_0) v(g2_0) v(g3_0) v(g0_1) v(g1_1) v(g2_1) v(g3_1) v(g0_2) v(g1_2) v(g2_2) v(g3_2) v(g0_3) v(g1_3) v(g2_3) v(g3_3) v(g0_4) v(g1_4) v(g2_4) v(g3_4) v(g0_5) v(g1_5) v(g2_5) v(g3_5) v(g0_6) v(g1_6) v(g2_6) v(g3_6) v(g0_7) v(g1_7) v(g2_7) v(g3_7) v(g0_8) v(g1_8) v(g2_8) v(g3_8) v(g0_9) v(g1_9) v(g2_9) v(g3_9) v(g0_10) v(g1_10) v(g2_10) v(g3_10) v(g0_11) v(g1_11) v(g2_11) v(g3_11) v(g0_12) v(g1_12) v(g2_12) v(g3_12) v(g0_13) v(g1_13) v(g2_13) v(g3_13) v(g0_14) v(g1_14) v(g2_14) v(g3_14) v(g0_15) v(g1_15) v(g2_15) v(g3_15)
* leave here, or batch mode runs the netlist's .tran a second time
quit
.endc
.end
