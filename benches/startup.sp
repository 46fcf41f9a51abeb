wurmep start-up from Vdd = 0 to 0.45 V

.param code = 'floor((vset - 0.40) / 0.005 + 0.5)'
.param search_time = 1 search_level = 0 code_after = code
.param vdd_start = 0 vset_start = 0.40
.param tstop = 8u
.include benches/frame.inc

iload vdd 0 20u

.save v(vdd) v(tile_clk)
.tran 1n {tstop} 0 0.2n

.meas tran setpoint param='vset'
.meas tran reset_release param='100n'

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata startup.txt v(vdd) v(tile_clk)
quit
.endc
.end
