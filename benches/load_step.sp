wurmep load step: 20 to 100 uA in 100 ns at 0.45 V, and the release back to 20 uA

.param code = 'floor((vset - 0.40) / 0.005 + 0.5)'
.param search_time = 1 search_level = 0 code_after = code
.param vdd_start = vset vset_start = vset
* 2 us at 20 uA from .ic at the setpoint, which covers the start decision's dip of vset
* (regulation bench), 3 us for the recovery, then the release. The converter cannot sink
* current, so after the release vdd only falls as fast as 20 uA discharges the decap, and
* the run gives that 3 us more.
.param step_at = 2u
.param release_at = 'step_at + 3u'
.param tstop = 'release_at + 3u'
.include benches/frame.inc

iload vdd 0 pwl(0 20u {step_at} 20u '{step_at} + 100n' 100u {release_at} 100u '{release_at} + 100n' 20u)

.save v(vdd)
.tran 1n {tstop} 0 0.2n

.meas tran step_time param='step_at'
.meas tran release_time param='release_at'
.meas tran setpoint param='vset'
.meas tran vdd_min min v(vdd) from={step_at} to={release_at}
.meas tran undershoot_mv param='(vset - vdd_min) * 1000'
.meas tran vdd_max max v(vdd) from={release_at} to={tstop}
.meas tran release_overshoot_mv param='(vdd_max - vset) * 1000'

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata load_step.txt v(vdd)
quit
.endc
.end
