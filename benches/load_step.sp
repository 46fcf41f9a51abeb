wurmep load step: 20 to 100 uA in 100 ns at 0.45 V

.param code = 'floor((vset - 0.40) / 0.005 + 0.5)'
.param search_time = 1 search_level = 0 code_after = code code_time = 1
.param vdd_start = vset
* 2.2 us at 20 uA after the start decision, then 3 us for recovery and a little more
.param step_at = 2.5u
.param tstop = 'step_at + 3.3u'
.include benches/frame.inc

iload vdd 0 pwl(0 20u {step_at} 20u '{step_at} + 100n' 100u)

.save v(vdd)
.tran 1n {tstop}

.meas tran step_time param='step_at'
.meas tran setpoint param='vset'
.meas tran vdd_min min v(vdd) from={step_at} to={tstop}
.meas tran undershoot_mv param='(vset - vdd_min) * 1000'

.control
set wr_singlescale
set wr_vecnames
run
wrdata load_step.txt v(vdd)
quit
.endc
.end
