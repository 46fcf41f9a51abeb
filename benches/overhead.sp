wurmep no-load input power

.param code = 'floor((vset - 0.40) / 0.005 + 0.5)'
.param search_time = 1 search_level = 0 code_after = code
.param vdd_start = vset vset_start = vset
.param t0 = 0.3u
.param tstop = 't0 + 4.5u'
.include benches/frame.inc

.save v(vdd) i(vsupply) i(vreference) v(vin) v(vref)
.tran 1n {tstop} 0 0.2n

* the last 2.5 us, once vset and the loop have settled from the start decision
.meas tran power_in avg par('-v(vin) * i(vsupply) - v(vref) * i(vreference)') from='t0 + 2u' to={tstop}
.meas tran power_uw param='power_in * 1e6'
.meas tran mean_vdd avg v(vdd) from='t0 + 2u' to={tstop}
.end
