wurmep whole circuit with the tile pipeline: windows at 0.42 and then 0.48 V

.param code = 4 code_after = 16
.param search_time = 1 search_level = 0
.param vdd_start = 0.42
* The first window must close before the code moves, or the move aborts it. At slow_cold
* each end of the 8 us window waits for a Gray move of up to two replica periods, 3 us at
* 0.42 V, so the code moves later there. The corner is known here only by its Vin.
.param code_time = 'vdd < 1.14 ? 17.5u : 12.5u'
* The run ends when ranked rises after the second window. At typ that window opened 4.9 us
* after the code moved and closed 8 us later, at about 25.5 us; at slow_cold each of its ends
* can wait another 0.55 us for a Gray move at 0.48 V. tstop only bounds a run that never ranks.
.param tstop = 'vdd < 1.14 ? 33u : 27u'
.include benches/frame.inc
.include benches/tile_pipeline.sp

* activity pin, held at the tile rail or at ground
xtile tile_clk act vdd 0 tile_pipeline
ract_high vdd act '{activity > 0.5 ? 1k : 1e12}'
ract_low act 0 '{activity > 0.5 ? 1e12 : 1k}'

.save v(vdd) i(varray) v(vin) v(tile_clk) v(window) v(rank) v(ranked) v(decap_node)
+ v(clk16_in)
+ v(xwurmep.en0) v(xwurmep.en1) v(xwurmep.en2) v(xwurmep.en3) v(xwurmep.en4) v(xwurmep.en5) v(xwurmep.en6) v(xwurmep.en7)
+ v(xwurmep.en8) v(xwurmep.en9) v(xwurmep.en10) v(xwurmep.en11) v(xwurmep.en12) v(xwurmep.en13) v(xwurmep.en14) v(xwurmep.en15)
+ v(xwurmep.en16) v(xwurmep.en17) v(xwurmep.en18) v(xwurmep.en19) v(xwurmep.en20) v(xwurmep.en21) v(xwurmep.en22) v(xwurmep.en23)
+ v(xwurmep.en24) v(xwurmep.en25) v(xwurmep.en26) v(xwurmep.en27) v(xwurmep.en28) v(xwurmep.en29) v(xwurmep.en30) v(xwurmep.en31)
.tran 1n {tstop}

* quoted, or ngspice reports the measure as failed
.meas tran decap param='1n'
.meas tran first_setpoint param='0.40 + 0.005 * code'
.meas tran second_setpoint param='0.40 + 0.005 * code_after'

.control
set wr_singlescale
set wr_vecnames
stop when v(ranked) > 0.9
run
wrdata whole.txt v(vdd) i(varray) v(vin) v(tile_clk) v(window) v(rank) v(ranked) v(decap_node)
+ v(clk16_in)
+ v(xwurmep.en0) v(xwurmep.en1) v(xwurmep.en2) v(xwurmep.en3) v(xwurmep.en4) v(xwurmep.en5) v(xwurmep.en6) v(xwurmep.en7)
+ v(xwurmep.en8) v(xwurmep.en9) v(xwurmep.en10) v(xwurmep.en11) v(xwurmep.en12) v(xwurmep.en13) v(xwurmep.en14) v(xwurmep.en15)
+ v(xwurmep.en16) v(xwurmep.en17) v(xwurmep.en18) v(xwurmep.en19) v(xwurmep.en20) v(xwurmep.en21) v(xwurmep.en22) v(xwurmep.en23)
+ v(xwurmep.en24) v(xwurmep.en25) v(xwurmep.en26) v(xwurmep.en27) v(xwurmep.en28) v(xwurmep.en29) v(xwurmep.en30) v(xwurmep.en31)
quit
.endc
.end
