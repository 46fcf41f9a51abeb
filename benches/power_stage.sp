wurmep power stage alone: fixed enables, constant load

* Development bench for tools/slice.py, which supplies the corner, the integration settings
* and the run commands. Not a sign-off row.

.param units = 13
.param load = 150u

* supplies
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.05
varray vin vin_array 0

* clock, through source resistance and the top's input buffer
vclock clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rclock clk_src clk16_in 100
xclkbuf clk16 clk16_in vin 0 sg13g2_buf_4

* enables: the first units switch, each through the buffer the controller output has
ven0 en_src0 0 '{units > 0 ? vdd : 0}'
ven1 en_src1 0 '{units > 1 ? vdd : 0}'
ven2 en_src2 0 '{units > 2 ? vdd : 0}'
ven3 en_src3 0 '{units > 3 ? vdd : 0}'
ven4 en_src4 0 '{units > 4 ? vdd : 0}'
ven5 en_src5 0 '{units > 5 ? vdd : 0}'
ven6 en_src6 0 '{units > 6 ? vdd : 0}'
ven7 en_src7 0 '{units > 7 ? vdd : 0}'
ven8 en_src8 0 '{units > 8 ? vdd : 0}'
ven9 en_src9 0 '{units > 9 ? vdd : 0}'
ven10 en_src10 0 '{units > 10 ? vdd : 0}'
ven11 en_src11 0 '{units > 11 ? vdd : 0}'
ven12 en_src12 0 '{units > 12 ? vdd : 0}'
ven13 en_src13 0 '{units > 13 ? vdd : 0}'
ven14 en_src14 0 '{units > 14 ? vdd : 0}'
ven15 en_src15 0 '{units > 15 ? vdd : 0}'
ven16 en_src16 0 '{units > 16 ? vdd : 0}'
ven17 en_src17 0 '{units > 17 ? vdd : 0}'
ven18 en_src18 0 '{units > 18 ? vdd : 0}'
ven19 en_src19 0 '{units > 19 ? vdd : 0}'
ven20 en_src20 0 '{units > 20 ? vdd : 0}'
ven21 en_src21 0 '{units > 21 ? vdd : 0}'
ven22 en_src22 0 '{units > 22 ? vdd : 0}'
ven23 en_src23 0 '{units > 23 ? vdd : 0}'
ven24 en_src24 0 '{units > 24 ? vdd : 0}'
ven25 en_src25 0 '{units > 25 ? vdd : 0}'
ven26 en_src26 0 '{units > 26 ? vdd : 0}'
ven27 en_src27 0 '{units > 27 ? vdd : 0}'
ven28 en_src28 0 '{units > 28 ? vdd : 0}'
ven29 en_src29 0 '{units > 29 ? vdd : 0}'
ven30 en_src30 0 '{units > 30 ? vdd : 0}'
ven31 en_src31 0 '{units > 31 ? vdd : 0}'
xbuf_en0 en0 en_src0 vin 0 sg13g2_buf_1
xbuf_en1 en1 en_src1 vin 0 sg13g2_buf_1
xbuf_en2 en2 en_src2 vin 0 sg13g2_buf_1
xbuf_en3 en3 en_src3 vin 0 sg13g2_buf_1
xbuf_en4 en4 en_src4 vin 0 sg13g2_buf_1
xbuf_en5 en5 en_src5 vin 0 sg13g2_buf_1
xbuf_en6 en6 en_src6 vin 0 sg13g2_buf_1
xbuf_en7 en7 en_src7 vin 0 sg13g2_buf_1
xbuf_en8 en8 en_src8 vin 0 sg13g2_buf_1
xbuf_en9 en9 en_src9 vin 0 sg13g2_buf_1
xbuf_en10 en10 en_src10 vin 0 sg13g2_buf_1
xbuf_en11 en11 en_src11 vin 0 sg13g2_buf_1
xbuf_en12 en12 en_src12 vin 0 sg13g2_buf_1
xbuf_en13 en13 en_src13 vin 0 sg13g2_buf_1
xbuf_en14 en14 en_src14 vin 0 sg13g2_buf_1
xbuf_en15 en15 en_src15 vin 0 sg13g2_buf_1
xbuf_en16 en16 en_src16 vin 0 sg13g2_buf_1
xbuf_en17 en17 en_src17 vin 0 sg13g2_buf_1
xbuf_en18 en18 en_src18 vin 0 sg13g2_buf_1
xbuf_en19 en19 en_src19 vin 0 sg13g2_buf_1
xbuf_en20 en20 en_src20 vin 0 sg13g2_buf_1
xbuf_en21 en21 en_src21 vin 0 sg13g2_buf_1
xbuf_en22 en22 en_src22 vin 0 sg13g2_buf_1
xbuf_en23 en23 en_src23 vin 0 sg13g2_buf_1
xbuf_en24 en24 en_src24 vin 0 sg13g2_buf_1
xbuf_en25 en25 en_src25 vin 0 sg13g2_buf_1
xbuf_en26 en26 en_src26 vin 0 sg13g2_buf_1
xbuf_en27 en27 en_src27 vin 0 sg13g2_buf_1
xbuf_en28 en28 en_src28 vin 0 sg13g2_buf_1
xbuf_en29 en29 en_src29 vin 0 sg13g2_buf_1
xbuf_en30 en30 en_src30 vin 0 sg13g2_buf_1
xbuf_en31 en31 en_src31 vin 0 sg13g2_buf_1

* phases; the comparator clock drives only its input load here
xphase clk16 en0 en8 en16 en24 ph1_0 ph2_0 ph1_1 ph2_1 ph1_2 ph2_2 ph1_3 ph2_3 clk_cmp vin 0 phase_gen
xccmp clk_cmp 0 cparasitic c=20f   ; comparator clock input

* unit drivers, eight to a row
xdrv0 en0 ph1_0 ph2_0 g1_0 g2_0 g3_0 g4_0 vin vdd 0 sc_driver
xdrv1 en1 ph1_0 ph2_0 g1_1 g2_1 g3_1 g4_1 vin vdd 0 sc_driver
xdrv2 en2 ph1_0 ph2_0 g1_2 g2_2 g3_2 g4_2 vin vdd 0 sc_driver
xdrv3 en3 ph1_0 ph2_0 g1_3 g2_3 g3_3 g4_3 vin vdd 0 sc_driver
xdrv4 en4 ph1_0 ph2_0 g1_4 g2_4 g3_4 g4_4 vin vdd 0 sc_driver
xdrv5 en5 ph1_0 ph2_0 g1_5 g2_5 g3_5 g4_5 vin vdd 0 sc_driver
xdrv6 en6 ph1_0 ph2_0 g1_6 g2_6 g3_6 g4_6 vin vdd 0 sc_driver
xdrv7 en7 ph1_0 ph2_0 g1_7 g2_7 g3_7 g4_7 vin vdd 0 sc_driver
xdrv8 en8 ph1_1 ph2_1 g1_8 g2_8 g3_8 g4_8 vin vdd 0 sc_driver
xdrv9 en9 ph1_1 ph2_1 g1_9 g2_9 g3_9 g4_9 vin vdd 0 sc_driver
xdrv10 en10 ph1_1 ph2_1 g1_10 g2_10 g3_10 g4_10 vin vdd 0 sc_driver
xdrv11 en11 ph1_1 ph2_1 g1_11 g2_11 g3_11 g4_11 vin vdd 0 sc_driver
xdrv12 en12 ph1_1 ph2_1 g1_12 g2_12 g3_12 g4_12 vin vdd 0 sc_driver
xdrv13 en13 ph1_1 ph2_1 g1_13 g2_13 g3_13 g4_13 vin vdd 0 sc_driver
xdrv14 en14 ph1_1 ph2_1 g1_14 g2_14 g3_14 g4_14 vin vdd 0 sc_driver
xdrv15 en15 ph1_1 ph2_1 g1_15 g2_15 g3_15 g4_15 vin vdd 0 sc_driver
xdrv16 en16 ph1_2 ph2_2 g1_16 g2_16 g3_16 g4_16 vin vdd 0 sc_driver
xdrv17 en17 ph1_2 ph2_2 g1_17 g2_17 g3_17 g4_17 vin vdd 0 sc_driver
xdrv18 en18 ph1_2 ph2_2 g1_18 g2_18 g3_18 g4_18 vin vdd 0 sc_driver
xdrv19 en19 ph1_2 ph2_2 g1_19 g2_19 g3_19 g4_19 vin vdd 0 sc_driver
xdrv20 en20 ph1_2 ph2_2 g1_20 g2_20 g3_20 g4_20 vin vdd 0 sc_driver
xdrv21 en21 ph1_2 ph2_2 g1_21 g2_21 g3_21 g4_21 vin vdd 0 sc_driver
xdrv22 en22 ph1_2 ph2_2 g1_22 g2_22 g3_22 g4_22 vin vdd 0 sc_driver
xdrv23 en23 ph1_2 ph2_2 g1_23 g2_23 g3_23 g4_23 vin vdd 0 sc_driver
xdrv24 en24 ph1_3 ph2_3 g1_24 g2_24 g3_24 g4_24 vin vdd 0 sc_driver
xdrv25 en25 ph1_3 ph2_3 g1_25 g2_25 g3_25 g4_25 vin vdd 0 sc_driver
xdrv26 en26 ph1_3 ph2_3 g1_26 g2_26 g3_26 g4_26 vin vdd 0 sc_driver
xdrv27 en27 ph1_3 ph2_3 g1_27 g2_27 g3_27 g4_27 vin vdd 0 sc_driver
xdrv28 en28 ph1_3 ph2_3 g1_28 g2_28 g3_28 g4_28 vin vdd 0 sc_driver
xdrv29 en29 ph1_3 ph2_3 g1_29 g2_29 g3_29 g4_29 vin vdd 0 sc_driver
xdrv30 en30 ph1_3 ph2_3 g1_30 g2_30 g3_30 g4_30 vin vdd 0 sc_driver
xdrv31 en31 ph1_3 ph2_3 g1_31 g2_31 g3_31 g4_31 vin vdd 0 sc_driver

* flying capacitor array
xarray vin_array vdd 0
+ g1_0 g2_0 g3_0 g4_0 g1_1 g2_1 g3_1 g4_1 g1_2 g2_2 g3_2 g4_2 g1_3 g2_3 g3_3 g4_3
+ g1_4 g2_4 g3_4 g4_4 g1_5 g2_5 g3_5 g4_5 g1_6 g2_6 g3_6 g4_6 g1_7 g2_7 g3_7 g4_7
+ g1_8 g2_8 g3_8 g4_8 g1_9 g2_9 g3_9 g4_9 g1_10 g2_10 g3_10 g4_10 g1_11 g2_11 g3_11 g4_11
+ g1_12 g2_12 g3_12 g4_12 g1_13 g2_13 g3_13 g4_13 g1_14 g2_14 g3_14 g4_14 g1_15 g2_15 g3_15 g4_15
+ g1_16 g2_16 g3_16 g4_16 g1_17 g2_17 g3_17 g4_17 g1_18 g2_18 g3_18 g4_18 g1_19 g2_19 g3_19 g4_19
+ g1_20 g2_20 g3_20 g4_20 g1_21 g2_21 g3_21 g4_21 g1_22 g2_22 g3_22 g4_22 g1_23 g2_23 g3_23 g4_23
+ g1_24 g2_24 g3_24 g4_24 g1_25 g2_25 g3_25 g4_25 g1_26 g2_26 g3_26 g4_26 g1_27 g2_27 g3_27 g4_27
+ g1_28 g2_28 g3_28 g4_28 g1_29 g2_29 g3_29 g4_29 g1_30 g2_30 g3_30 g4_30 g1_31 g2_31 g3_31 g4_31
+ sc_array

* tile decap with its series resistance, and the load
ctile vdd decap_node 1n
rtile decap_node 0 0.2
iload vdd 0 {load}

.ic v(vdd)=0.45
* array charge, integrated by the simulator's own method rather than by .meas over the saved points,
* which misses part of each ph1 spike
fcharge 0 charge_node varray 1
ccharge charge_node 0 1n
.ic v(charge_node)=0

.save v(vdd) i(varray) v(charge_node)
.tran 1n 3u

* 32 clk16 cycles after about 1 us of settling; 1 nF holds 1 V for each nC
.meas tran charge_start find v(charge_node) at=0.95u
.meas tran charge_end find v(charge_node) at=2.95u
.meas tran charge_pc param='(charge_end - charge_start) * 1e-9 / 32 * 1e12'
.meas tran vdd_mean avg v(vdd) from=0.95u to=2.95u
.end
