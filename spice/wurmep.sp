* wurmep top: power stage, sense path, replica path and the controller

* The controller is one d_cosim instance (model wurmep_ctrl_model, defined by the
* deck because it names the compiled RTL under $ROOT). Its vectors list the most
* significant bit first. The outputs come as the 13 status bits and then en[31:0],
* two ports because the Verilator shim misreads any port wider than 32 bits.
.subckt wurmep vin vin_array vss vdd vref clk16_in refclk_in rst_n_in search_en_in
+ code0 code1 code2 code3 code4
+ word0 word1 word2 word3 word4 word5 word6 word7 word8
+ tile_clk hold0 hold1 hold2 hold3 hold4 rank ranked window

* clock input buffer
xclkbuf clk16 clk16_in vin vss sg13g2_buf_4

* controller inputs
aadc [clk16 rst_n_in refclk_in search_en_in up
+ code4 code3 code2 code1 code0
+ word8 word7 word6 word5 word4 word3 word2 word1 word0
+ gray_v3 gray_v2 gray_v1 gray_v0]
+ [d_clk d_rst_n d_refclk d_search d_up d_code4 d_code3 d_code2 d_code1 d_code0
+ d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0
+ d_gray3 d_gray2 d_gray1 d_gray0] wurmep_in_bridge
.model wurmep_in_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

acontrol [d_clk d_rst_n d_refclk d_search d_up d_code4 d_code3 d_code2 d_code1 d_code0
+ d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0
+ d_gray3 d_gray2 d_gray1 d_gray0]
+ [d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0
+ d_rank d_ranked d_window
+ d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24
+ d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16
+ d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8
+ d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0] wurmep_ctrl_model

* controller outputs, with the edges of the synthesised controller's output cells
adac [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7
+ d_en8 d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15
+ d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22 d_en23
+ d_en24 d_en25 d_en26 d_en27 d_en28 d_en29 d_en30 d_en31
+ d_dac0 d_dac1 d_dac2 d_dac3 d_dac4]
+ [en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31
+ dac0 dac1 dac2 dac3 dac4] wurmep_out_bridge
.model wurmep_out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

aflags [d_hold0 d_hold1 d_hold2 d_hold3 d_hold4 d_rank d_ranked d_window]
+ [hold0 hold1 hold2 hold3 hold4 rank ranked window] wurmep_flag_bridge
.model wurmep_flag_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* phases and comparator clock
xphase clk16 en0 en8 en16 en24 ph1_0 ph2_0 ph1_1 ph2_1 ph1_2 ph2_2 ph1_3 ph2_3 clk_cmp vin vss phase_gen

* unit drivers, eight to a row
xdrv0 en0 ph1_0 ph2_0 g1_0 g2_0 g3_0 g4_0 vin vdd vss sc_driver
xdrv1 en1 ph1_0 ph2_0 g1_1 g2_1 g3_1 g4_1 vin vdd vss sc_driver
xdrv2 en2 ph1_0 ph2_0 g1_2 g2_2 g3_2 g4_2 vin vdd vss sc_driver
xdrv3 en3 ph1_0 ph2_0 g1_3 g2_3 g3_3 g4_3 vin vdd vss sc_driver
xdrv4 en4 ph1_0 ph2_0 g1_4 g2_4 g3_4 g4_4 vin vdd vss sc_driver
xdrv5 en5 ph1_0 ph2_0 g1_5 g2_5 g3_5 g4_5 vin vdd vss sc_driver
xdrv6 en6 ph1_0 ph2_0 g1_6 g2_6 g3_6 g4_6 vin vdd vss sc_driver
xdrv7 en7 ph1_0 ph2_0 g1_7 g2_7 g3_7 g4_7 vin vdd vss sc_driver
xdrv8 en8 ph1_1 ph2_1 g1_8 g2_8 g3_8 g4_8 vin vdd vss sc_driver
xdrv9 en9 ph1_1 ph2_1 g1_9 g2_9 g3_9 g4_9 vin vdd vss sc_driver
xdrv10 en10 ph1_1 ph2_1 g1_10 g2_10 g3_10 g4_10 vin vdd vss sc_driver
xdrv11 en11 ph1_1 ph2_1 g1_11 g2_11 g3_11 g4_11 vin vdd vss sc_driver
xdrv12 en12 ph1_1 ph2_1 g1_12 g2_12 g3_12 g4_12 vin vdd vss sc_driver
xdrv13 en13 ph1_1 ph2_1 g1_13 g2_13 g3_13 g4_13 vin vdd vss sc_driver
xdrv14 en14 ph1_1 ph2_1 g1_14 g2_14 g3_14 g4_14 vin vdd vss sc_driver
xdrv15 en15 ph1_1 ph2_1 g1_15 g2_15 g3_15 g4_15 vin vdd vss sc_driver
xdrv16 en16 ph1_2 ph2_2 g1_16 g2_16 g3_16 g4_16 vin vdd vss sc_driver
xdrv17 en17 ph1_2 ph2_2 g1_17 g2_17 g3_17 g4_17 vin vdd vss sc_driver
xdrv18 en18 ph1_2 ph2_2 g1_18 g2_18 g3_18 g4_18 vin vdd vss sc_driver
xdrv19 en19 ph1_2 ph2_2 g1_19 g2_19 g3_19 g4_19 vin vdd vss sc_driver
xdrv20 en20 ph1_2 ph2_2 g1_20 g2_20 g3_20 g4_20 vin vdd vss sc_driver
xdrv21 en21 ph1_2 ph2_2 g1_21 g2_21 g3_21 g4_21 vin vdd vss sc_driver
xdrv22 en22 ph1_2 ph2_2 g1_22 g2_22 g3_22 g4_22 vin vdd vss sc_driver
xdrv23 en23 ph1_2 ph2_2 g1_23 g2_23 g3_23 g4_23 vin vdd vss sc_driver
xdrv24 en24 ph1_3 ph2_3 g1_24 g2_24 g3_24 g4_24 vin vdd vss sc_driver
xdrv25 en25 ph1_3 ph2_3 g1_25 g2_25 g3_25 g4_25 vin vdd vss sc_driver
xdrv26 en26 ph1_3 ph2_3 g1_26 g2_26 g3_26 g4_26 vin vdd vss sc_driver
xdrv27 en27 ph1_3 ph2_3 g1_27 g2_27 g3_27 g4_27 vin vdd vss sc_driver
xdrv28 en28 ph1_3 ph2_3 g1_28 g2_28 g3_28 g4_28 vin vdd vss sc_driver
xdrv29 en29 ph1_3 ph2_3 g1_29 g2_29 g3_29 g4_29 vin vdd vss sc_driver
xdrv30 en30 ph1_3 ph2_3 g1_30 g2_30 g3_30 g4_30 vin vdd vss sc_driver
xdrv31 en31 ph1_3 ph2_3 g1_31 g2_31 g3_31 g4_31 vin vdd vss sc_driver

* flying capacitor array
xarray vin_array vdd vss
+ g1_0 g2_0 g3_0 g4_0 g1_1 g2_1 g3_1 g4_1 g1_2 g2_2 g3_2 g4_2 g1_3 g2_3 g3_3 g4_3
+ g1_4 g2_4 g3_4 g4_4 g1_5 g2_5 g3_5 g4_5 g1_6 g2_6 g3_6 g4_6 g1_7 g2_7 g3_7 g4_7
+ g1_8 g2_8 g3_8 g4_8 g1_9 g2_9 g3_9 g4_9 g1_10 g2_10 g3_10 g4_10 g1_11 g2_11 g3_11 g4_11
+ g1_12 g2_12 g3_12 g4_12 g1_13 g2_13 g3_13 g4_13 g1_14 g2_14 g3_14 g4_14 g1_15 g2_15 g3_15 g4_15
+ g1_16 g2_16 g3_16 g4_16 g1_17 g2_17 g3_17 g4_17 g1_18 g2_18 g3_18 g4_18 g1_19 g2_19 g3_19 g4_19
+ g1_20 g2_20 g3_20 g4_20 g1_21 g2_21 g3_21 g4_21 g1_22 g2_22 g3_22 g4_22 g1_23 g2_23 g3_23 g4_23
+ g1_24 g2_24 g3_24 g4_24 g1_25 g2_25 g3_25 g4_25 g1_26 g2_26 g3_26 g4_26 g1_27 g2_27 g3_27 g4_27
+ g1_28 g2_28 g3_28 g4_28 g1_29 g2_29 g3_29 g4_29 g1_30 g2_30 g3_30 g4_30 g1_31 g2_31 g3_31 g4_31
+ sc_array

* reference and comparator
xdac vref dac0 dac1 dac2 dac3 dac4 vset vin vss dac
xcomp vdd vset clk_cmp up vin vss comparator

* replica, counter and shifters
xreplica tile_clk vdd vss replica
xcounter tile_clk gray0 gray1 gray2 gray3 vdd vss replica_counter
xshift0 gray0 gray_v0 vdd vin vss level_shifter
xshift1 gray1 gray_v1 vdd vin vss level_shifter
xshift2 gray2 gray_v2 vdd vin vss level_shifter
xshift3 gray3 gray_v3 vdd vin vss level_shifter
.ends wurmep
