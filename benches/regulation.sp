wurmep regulation: mean, ripple, efficiency and limit cycle over load plateaus

.param code = 'floor((vset - 0.40) / 0.005 + 0.5)'
.param search_time = 1 search_level = 0 code_after = code code_time = 1
.param vdd_start = vset

* plateaus of 4 us, 2 us to settle and 2 us measured: 20 and 200 uA at 0.40 V,
* 20, 150 and 200 uA at 0.45 V, 20 and 100 uA at 0.50 V
.param mid_load = 'vset < 0.425 ? 200u : (vset < 0.475 ? 150u : 100u)'
.param plateaus = 'vset < 0.425 ? 2 : (vset < 0.475 ? 3 : 2)'
.param high_load = 'plateaus > 2.5 ? 200u : mid_load'
* reset release, two synchroniser cycles and the start decision
.param t0 = 0.3u
.param tstop = 't0 + plateaus * 4u'
.include benches/frame.inc

iload vdd 0 pwl(0 20u '{t0} + 4u' 20u '{t0} + 4.1u' {mid_load} '{t0} + 8u' {mid_load} '{t0} + 8.1u' {high_load})

.save v(vdd) i(vsupply) i(vreference) v(vin) v(vref)
.tran 1n {tstop}

.meas tran mean_light avg v(vdd) from='t0 + 2u' to='t0 + 4u'
.meas tran mean_mid avg v(vdd) from='t0 + 6u' to='t0 + 8u'
.meas tran mean_last avg v(vdd) from='tstop - 2u' to='tstop'
.meas tran error_light param='(mean_light - vset) * 1000'
.meas tran error_mid param='(mean_mid - vset) * 1000'
.meas tran error_last param='(mean_last - vset) * 1000'
.meas tran error_worst param='abs(error_light) > abs(error_mid) ? error_light : error_mid'
.meas tran vdd_error_mv param='abs(error_worst) > abs(error_last) ? error_worst : error_last'

* the last plateau is 200 uA at 0.40 and 0.45 V
.meas tran swing_last pp v(vdd) from='tstop - 2u' to='tstop'
.meas tran ripple_mv param='swing_last * 1000'
.meas tran swing_light pp v(vdd) from='t0 + 2u' to='t0 + 4u'
.meas tran limit_cycle_mv param='swing_light * 1000'

.meas tran power_out avg par('v(vdd) * mid_load') from='t0 + 6u' to='t0 + 8u'
.meas tran power_in avg par('-v(vin) * i(vsupply) - v(vref) * i(vreference)') from='t0 + 6u' to='t0 + 8u'
.meas tran efficiency_pct param='power_out / power_in * 100'
.end
