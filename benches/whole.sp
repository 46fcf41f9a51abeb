wurmep whole circuit with the tile pipeline: windows at 0.42 and 0.48 V

* The tile prefers 0.48 V at activity 0 everywhere, and at activity 1 too except at fast_hot
* (tile load table). Activity 1 runs its setpoints from 0.48 to 0.42 V at typ and slow_cold, so
* the expected rank differs between the activities at every corner. The corner is known here
* only by its Vin.
.param high_first = 'activity > 0.5 && vdd < 1.26 ? 1 : 0'
.param code = 'high_first ? 16 : 4' code_after = 'high_first ? 4 : 16'
.param search_time = 1 search_level = 0
.param vdd_start = '0.40 + 0.005 * code' vset_start = vdd_start
* The run stops when ranked rises after the second window, at about 23 us at typ and 29 us at
* slow_cold, where each end of a window waits up to 3 us for a Gray move at 0.42 V. tstop only
* bounds a run that never ranks.
.param tstop = 'vdd < 1.14 ? 36u : 30u'
.include benches/frame.inc
.include benches/tile_pipeline.sp

* activity pin, held at the tile rail or at ground
xtile tile_clk act vdd 0 tile_pipeline
ract_high vdd act '{activity > 0.5 ? 1k : 1e12}'
ract_low act 0 '{activity > 0.5 ? 1e12 : 1k}'

* the code moves once the first window has closed
awatch [window rst_n_in] [window_d reset_d] bench_watch
.model bench_watch adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1n fall_delay=1n)
aclosed window_d closed bench_not
areset reset_d reset bench_not
.model bench_not d_inverter(rise_delay=1n fall_delay=1n)
ahigh one bench_high
.model bench_high d_pullup
amoved one closed NULL reset moved NULL bench_flop
* The flop's output is unknown until its first reset event, and the bridge must then give 0 V,
* or the code bits read halfway between the two codes.
.model bench_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
adrive [moved] [move] bench_drive
.model bench_drive dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)

.save v(vdd) i(varray) v(vin) v(tile_clk) v(window) v(rank) v(ranked) v(decap_node) v(clk16_in)
+ v(xwurmep.en0) v(xwurmep.en1) v(xwurmep.en2) v(xwurmep.en3) v(xwurmep.en4) v(xwurmep.en5)
+ v(xwurmep.xphase.hold0) v(xwurmep.xphase.hold1) v(xwurmep.xphase.hold2)
+ v(xwurmep.xphase.hold3) v(xwurmep.xphase.hold4) v(xwurmep.xphase.hold5)
.tran 1n {tstop} 0 0.2n

* quoted, or ngspice reports the measure as failed
.meas tran decap param='1n'
.meas tran first_setpoint param='0.40 + 0.005 * code'
.meas tran second_setpoint param='0.40 + 0.005 * code_after'

.control
set wr_singlescale
set wr_vecnames
stop when v(ranked) > 0.9
run
rusage all
wrdata whole.txt v(vdd) i(varray) v(vin) v(tile_clk) v(window) v(rank) v(ranked) v(decap_node) v(clk16_in)
+ v(xwurmep.en0) v(xwurmep.en1) v(xwurmep.en2) v(xwurmep.en3) v(xwurmep.en4) v(xwurmep.en5)
+ v(xwurmep.xphase.hold0) v(xwurmep.xphase.hold1) v(xwurmep.xphase.hold2)
+ v(xwurmep.xphase.hold3) v(xwurmep.xphase.hold4) v(xwurmep.xphase.hold5)
quit
.endc
.end
