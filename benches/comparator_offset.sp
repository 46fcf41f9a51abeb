wurmep sense path: comparator trip point against the DAC's setpoint

* Not a sign-off row: run with mismatch samples by make offset. The comparator's vdd input is
* ramped by 1 mV a comparator cycle across the setpoint and back, and the trip point is vdd at
* the decision that turns up over, on each ramp.
.options method=gear reltol=2e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12 klu

.param code = 10
.param vtarget = '0.40 + 0.005 * code'
.param span = 0.03
.param tcycle = 62.5n
* 1 mV a cycle
.param tramp = '2 * span / 1m * tcycle'
.param t0 = 0.5u
.param tstop = 't0 + 2 * tramp + 0.2u'

* supplies, the comparator's own through an ammeter
vsupply vin 0 {vdd}
vcomparator vin comparator_vin 0
vreference vref_src 0 {vref}
rreference vref_src vref 100

* vdd ramp, through the decap's series resistance
vramp ramp_src 0 pwl(0 '{vtarget - span}' {t0} '{vtarget - span}' 't0 + tramp' '{vtarget + span}'
+ 't0 + 2 * tramp' '{vtarget - span}' {tstop} '{vtarget - span}')
rramp ramp_src vdd 0.2

* comparator clock: high for 16 ns late in each clk16 cycle, as phase_gen's timer gives it,
* through a kit buffer
vclock clk_src 0 pulse(0 {vdd} 40n 0.3n 0.3n 16n {tcycle})
rclock clk_src clk_in 100
xclkbuf clk_cmp clk_in vin 0 sg13g2_buf_1

* setpoint code
vcode0 c0 0 '{vdd * (floor(code / 1) - 2 * floor(code / 2))}'
vcode1 c1 0 '{vdd * (floor(code / 2) - 2 * floor(code / 4))}'
vcode2 c2 0 '{vdd * (floor(code / 4) - 2 * floor(code / 8))}'
vcode3 c3 0 '{vdd * (floor(code / 8) - 2 * floor(code / 16))}'
vcode4 c4 0 '{vdd * (floor(code / 16) - 2 * floor(code / 32))}'

.include spice/dac.sp
.include spice/comparator.sp
xdac vref c0 c1 c2 c3 c4 vset vin 0 dac
xcomp vdd vset clk_cmp up comparator_vin 0 comparator

* the controller's input bridge
cup up 0 2f

* start as after a long reset, as in the bench frame
.ic v(vset)={vtarget} v(xcomp.gp)='vtarget - span' v(xcomp.gm)={vtarget}

.save v(vdd) v(vset) v(up) v(clk_cmp) i(vcomparator)
.tran 1n {tstop} 0 0.2n

* up falls on the rising ramp and rises on the falling one
.meas tran vset_mean avg v(vset) from={t0} to='t0 + 2 * tramp'
.meas tran vdd_fall find v(vdd) when v(up)='vdd / 2' fall=1 td={t0}
.meas tran vdd_rise find v(vdd) when v(up)='vdd / 2' rise=1 td='t0 + tramp'
.meas tran dac_error_mv param='(vset_mean - vtarget) * 1e3'
.meas tran trip_rising_mv param='(vdd_fall - vtarget) * 1e3'
.meas tran trip_falling_mv param='(vdd_rise - vtarget) * 1e3'
.meas tran offset_mv param='(vdd_fall + vdd_rise) / 2 * 1e3 - vtarget * 1e3'
.meas tran comparator_current avg i(vcomparator) from={t0} to='t0 + 2 * tramp'
.meas tran comparator_power_uw param='comparator_current * vdd * 1e6'

.control
set num_threads=1
run
rusage all
quit
.endc
.end
