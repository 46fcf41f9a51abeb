wurmep regulation: mean, ripple, efficiency and limit cycle over load plateaus

.param code = 'floor((vset - 0.40) / 0.005 + 0.5)'
.param search_time = 1 search_level = 0 code_after = code code_time = 1
.param mid_load = 'vset < 0.425 ? 200u : (vset < 0.475 ? 150u : 100u)'
.param high_load = 'vset < 0.475 ? 200u : 100u'
.param t0 = '0.6u + code * 0.25u'
.param tstop = 't0 + 12u'
.include benches/frame.inc

* plateaus: 2 us to settle, 2 us measured
iload vdd 0 pwl(0 20u '{t0} + 4u' 20u '{t0} + 4.1u' {mid_load} '{t0} + 8u' {mid_load} '{t0} + 8.1u' {high_load})

.ic v(vdd)={vset}
.save v(vdd) i(vsupply) i(vreference) v(vin) v(vref)
.tran 1n {tstop}

.meas tran mean_light avg v(vdd) from='t0 + 2u' to='t0 + 4u'
.meas tran mean_mid avg v(vdd) from='t0 + 6u' to='t0 + 8u'
.meas tran mean_high avg v(vdd) from='t0 + 10u' to='t0 + 12u'
.meas tran error_light param='(mean_light - vset) * 1000'
.meas tran error_mid param='(mean_mid - vset) * 1000'
.meas tran error_high param='(mean_high - vset) * 1000'
.meas tran error_worst param='abs(error_light) > abs(error_mid) ? error_light : error_mid'
.meas tran vdd_error_mv param='abs(error_worst) > abs(error_high) ? error_worst : error_high'

.meas tran swing_high pp v(vdd) from='t0 + 10u' to='t0 + 12u'
.meas tran ripple_mv param='swing_high * 1000'
.meas tran swing_light pp v(vdd) from='t0 + 2u' to='t0 + 4u'
.meas tran limit_cycle_mv param='swing_light * 1000'

.meas tran power_out avg par('v(vdd) * mid_load') from='t0 + 6u' to='t0 + 8u'
.meas tran power_in avg par('-v(vin) * i(vsupply) - v(vref) * i(vreference)') from='t0 + 6u' to='t0 + 8u'
.meas tran efficiency_pct param='power_out / power_in * 100'
.end
