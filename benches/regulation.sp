wurmep regulation: mean, ripple, efficiency and limit cycle over load plateaus

.param code = 'floor((vset - 0.40) / 0.005 + 0.5)'
.param search_time = 1 search_level = 0 code_after = code
.param vdd_start = vset vset_start = vset

* load plateaus: 20 and 200 uA at 0.40 V, 20, 150 and 200 uA at 0.45 V, 20 and 100 uA at 0.50 V.
* The run starts from .ic at the setpoint with vset at its target, and each heavier plateau is
* reached by a 1 us ramp. Every plateau is measured over 1 us once vdd has settled there.
* The start decision holds the DAC at code 0 (0.40 V) for about 0.3 us, which pulls vset down by
* up to 50 mV at 0.50 V, and vdd follows it, so the first plateau waits 0.8 us plus 2 us for
* each 0.1 V above 0.40 V. The loop falls behind a ramp at 0.50 V and slow_cold, where 100 uA
* needs about 17 units, so the wait after the ramp is longer there.
.param mid_load = 'vset < 0.425 ? 200u : (vset < 0.475 ? 150u : 100u)'
.param plateaus = 'vset < 0.425 ? 2 : (vset < 0.475 ? 3 : 2)'
.param high_load = 'plateaus > 2.5 ? 200u : mid_load'
.param span = 1u
.param ramp = 1u
.param settle = 'vset > 0.475 ? 1u : 0.6u'
.param light_end = '1.8u + 20u * (vset - 0.40)'
.param mid_end = 'light_end + ramp + settle + span'
.param tstop = 'plateaus > 2.5 ? mid_end + ramp + settle + span : mid_end'
.include benches/frame.inc

iload vdd 0 pwl(0 20u {light_end} 20u '{light_end} + ramp' {mid_load} {mid_end} {mid_load} '{mid_end} + ramp' {high_load})

.save v(vdd) i(vsupply) i(vreference) v(vin) v(vref)
* The step limit is 0.15 ns here against 0.2 ns in the other benches of the top. At 0.2 ns
* mismatch sample 1 at typ stopped with "Timestep too small" at 0.40 and at 0.45 V, each time
* 0.14 ns into a rising edge of clk16.
.tran 1n {tstop} 0 0.15n

.meas tran mean_light avg v(vdd) from='light_end - span' to={light_end}
.meas tran mean_mid avg v(vdd) from='mid_end - span' to={mid_end}
.meas tran mean_last avg v(vdd) from='tstop - span' to={tstop}
.meas tran error_light param='(mean_light - vset) * 1000'
.meas tran error_mid param='(mean_mid - vset) * 1000'
.meas tran error_last param='(mean_last - vset) * 1000'
.meas tran error_worst param='abs(error_light) > abs(error_mid) ? error_light : error_mid'
.meas tran vdd_error_mv param='abs(error_worst) > abs(error_last) ? error_worst : error_last'

* the last plateau is 200 uA at 0.40 and 0.45 V
.meas tran swing_last pp v(vdd) from='tstop - span' to={tstop}
.meas tran ripple_mv param='swing_last * 1000'
.meas tran swing_light pp v(vdd) from='light_end - span' to={light_end}
.meas tran limit_cycle_mv param='swing_light * 1000'

* The converter's output power is the load's plus what the decap stored over the span. vdd may
* start and end the span at different phases of the limit cycle, or still be climbing back from
* the ramp, and without the decap term the same runs gave efficiencies up to 4.8 points off
* (slow_cold, vdd 12 mV higher at the span's end than at its start).
.meas tran power_load avg par('v(vdd) * mid_load') from='mid_end - span' to={mid_end}
.meas tran vdd_span_start find v(vdd) at='mid_end - span'
.meas tran vdd_span_end find v(vdd) at={mid_end}
.meas tran power_out param='power_load + 0.5 * c_tile * (vdd_span_end * vdd_span_end - vdd_span_start * vdd_span_start) / span'
.meas tran power_in avg par('-v(vin) * i(vsupply) - v(vref) * i(vreference)') from='mid_end - span' to={mid_end}
.meas tran efficiency_pct param='power_out / power_in * 100'
.end
