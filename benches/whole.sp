wurmep whole circuit with the tile pipeline: windows at 0.42 and then 0.48 V

.param code = 4 code_after = 16 code_time = 13u
.param search_time = 1 search_level = 0
.param tstop = 25u
.include benches/frame.inc
.include benches/tile_pipeline.sp

* activity pin, held at the tile rail or at ground
xtile tile_clk act vdd 0 tile_pipeline
ract_high vdd act '{activity > 0.5 ? 1k : 1e12}'
ract_low act 0 '{activity > 0.5 ? 1e12 : 1k}'

.ic v(vdd)=0.42
.save v(vdd) i(varray) v(vin) v(tile_clk) v(window) v(rank) v(ranked) v(decap_node)
.tran 1n {tstop}

.meas tran decap param=1n
.meas tran first_setpoint param='0.40 + 0.005 * code'
.meas tran second_setpoint param='0.40 + 0.005 * code_after'

.control
set wr_singlescale
set wr_vecnames
run
wrdata whole.txt v(vdd) i(varray) v(vin) v(tile_clk) v(window) v(rank) v(ranked) v(decap_node)
quit
.endc
.end
