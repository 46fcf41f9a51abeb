wurmep power stage alone: fixed enables, constant load

* Development bench for tools/slice_runs.py, which supplies the corner, its own integration
* settings and the run commands, and for the crossed corners (sweeps/crossed.toml). Not a
* sign-off row. The options are the bench frame's, for signoff sim; slice_runs.py drops them.
.options method=gear reltol=2e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12 klu

.param units = 13
.param load = 150u

* supplies
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.05
varray vin vin_array 0

* clock, through source resistance and the top's input buffer
vclock clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rclock clk_src clk16_in 100
xclkbuf clk16 clk16_in vin 0 sg13g2_buf_2

* enables: the group code of N = units (groups of 1, 1, 2, 4, 8 and 16), each through the
* buffer the controller output has
.param full = 'units > 31.5 ? 1 : 0'
ven0 en_src0 0 '{vdd * full}'
ven1 en_src1 0 '{vdd * max(full, floor(units / 1) - 2 * floor(units / 2))}'
ven2 en_src2 0 '{vdd * max(full, floor(units / 2) - 2 * floor(units / 4))}'
ven3 en_src3 0 '{vdd * max(full, floor(units / 4) - 2 * floor(units / 8))}'
ven4 en_src4 0 '{vdd * max(full, floor(units / 8) - 2 * floor(units / 16))}'
ven5 en_src5 0 '{vdd * max(full, floor(units / 16) - 2 * floor(units / 32))}'
xbuf_en0 en0 en_src0 vin 0 sg13g2_buf_1
xbuf_en1 en1 en_src1 vin 0 sg13g2_buf_1
xbuf_en2 en2 en_src2 vin 0 sg13g2_buf_1
xbuf_en3 en3 en_src3 vin 0 sg13g2_buf_1
xbuf_en4 en4 en_src4 vin 0 sg13g2_buf_1
xbuf_en5 en5 en_src5 vin 0 sg13g2_buf_1

* phases; the comparator clock drives only its input load here
xphase clk16 en0 en1 en2 en3 en4 en5 ph1_0 ph2_0 ph1_1 ph2_1 ph1_2 ph2_2
+ ph1_3 ph2_3 ph1_4 ph2_4 ph1_5 ph2_5 clk_cmp vin 0 phase_gen
xccmp clk_cmp 0 cparasitic c=20f   ; comparator clock input

* unit drivers, one instance a group
xdrv0 ph1_0 ph2_0 g1_0 g2_0 g3_0 g4_0 vin vdd 0 sc_driver m=1
xdrv1 ph1_1 ph2_1 g1_1 g2_1 g3_1 g4_1 vin vdd 0 sc_driver m=1
xdrv2 ph1_2 ph2_2 g1_2 g2_2 g3_2 g4_2 vin vdd 0 sc_driver m=2
xdrv3 ph1_3 ph2_3 g1_3 g2_3 g3_3 g4_3 vin vdd 0 sc_driver m=4
xdrv4 ph1_4 ph2_4 g1_4 g2_4 g3_4 g4_4 vin vdd 0 sc_driver m=8
xdrv5 ph1_5 ph2_5 g1_5 g2_5 g3_5 g4_5 vin vdd 0 sc_driver m=16

* flying capacitor array
xarray vin_array vdd 0
+ g1_0 g2_0 g3_0 g4_0 g1_1 g2_1 g3_1 g4_1 g1_2 g2_2 g3_2 g4_2
+ g1_3 g2_3 g3_3 g4_3 g1_4 g2_4 g3_4 g4_4 g1_5 g2_5 g3_5 g4_5
+ sc_array

* tile decap with its series resistance, and the load
ctile vdd decap_node 1n
rtile decap_node 0 0.2
iload vdd 0 {load}

* vdd starts near where 13 units hold 150 uA at each corner's vin (0.526, 0.460 and 0.595 V at
* typ, slow_cold and fast_hot, measured on this bench). The operating point that ngspice finds
* under .ic still depends on the linear solver (vdd at 10 ns 0.594 V with KLU and 0.574 V with
* the default solver at fast_hot), and vdd settles from there with about 0.44 us a time
* constant, so the window starts at 2.95 us
.ic v(vdd)={0.46 + 0.548 * (vdd - 1.08)}
* array charge, integrated by the simulator's own method rather than by .meas over the saved points,
* which misses part of each ph1 spike
fcharge 0 charge_node varray 1
ccharge charge_node 0 1n
.ic v(charge_node)=0

.save v(vdd) i(varray) v(charge_node)
.tran 1n 5u 0 0.25n

* 32 clk16 cycles after about 3 us of settling; 1 nF holds 1 V for each nC
.meas tran charge_start find v(charge_node) at=2.95u
.meas tran charge_end find v(charge_node) at=4.95u
.meas tran charge_pc param='(charge_end - charge_start) * 1e-9 / 32 * 1e12'
.meas tran vdd_mean avg v(vdd) from=2.95u to=4.95u
.end
