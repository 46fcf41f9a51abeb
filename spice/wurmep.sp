* wurmep top: power stage, sense path, replica path and the controller

* The controller is one d_cosim instance (model wurmep_ctrl_model, defined by the
* deck because it names the compiled RTL under $ROOT). Its vectors list the most
* significant bit first. N leaves it as a binary group code, en0 to en5 for groups of
* 1, 1, 2, 4, 8 and 16 units.
.subckt wurmep vin vin_array vss vdd vref clk16_in refclk_in rst_n_in search_en_in
+ code0 code1 code2 code3 code4
+ word0 word1 word2 word3 word4 word5 word6 word7 word8
+ tile_clk hold0 hold1 hold2 hold3 hold4 rank ranked window

* clock input buffer
* A _2 gives edges of 0.15 ns or less into phase_gen's clock inputs at every corner and draws
* 0.2 uW less than a _4 at typ.
xclkbuf clk16 clk16_in vin vss sg13g2_buf_2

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
+ d_rank d_ranked d_window d_en5 d_en4 d_en3 d_en2 d_en1 d_en0] wurmep_ctrl_model

* controller outputs, with the edges of the synthesised controller's output cells
adac [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_dac0 d_dac1 d_dac2 d_dac3 d_dac4]
+ [en0 en1 en2 en3 en4 en5 dac0 dac1 dac2 dac3 dac4] wurmep_out_bridge
.model wurmep_out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

aflags [d_hold0 d_hold1 d_hold2 d_hold3 d_hold4 d_rank d_ranked d_window]
+ [hold0 hold1 hold2 hold3 hold4 rank ranked window] wurmep_flag_bridge
.model wurmep_flag_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* phases, group enables and comparator clock
xphase clk16 en0 en1 en2 en3 en4 en5 ph1_0 ph2_0 ph1_1 ph2_1 ph1_2 ph2_2
+ ph1_3 ph2_3 ph1_4 ph2_4 ph1_5 ph2_5 clk_cmp vin vss phase_gen

* unit drivers, one instance a group
xdrv0 ph1_0 ph2_0 g1_0 g2_0 g3_0 g4_0 vin vdd vss sc_driver m=1
xdrv1 ph1_1 ph2_1 g1_1 g2_1 g3_1 g4_1 vin vdd vss sc_driver m=1
xdrv2 ph1_2 ph2_2 g1_2 g2_2 g3_2 g4_2 vin vdd vss sc_driver m=2
xdrv3 ph1_3 ph2_3 g1_3 g2_3 g3_3 g4_3 vin vdd vss sc_driver m=4
xdrv4 ph1_4 ph2_4 g1_4 g2_4 g3_4 g4_4 vin vdd vss sc_driver m=8
xdrv5 ph1_5 ph2_5 g1_5 g2_5 g3_5 g4_5 vin vdd vss sc_driver m=16

* flying capacitor array
xarray vin_array vdd vss
+ g1_0 g2_0 g3_0 g4_0 g1_1 g2_1 g3_1 g4_1 g1_2 g2_2 g3_2 g4_2
+ g1_3 g2_3 g3_3 g4_3 g1_4 g2_4 g3_4 g4_4 g1_5 g2_5 g3_5 g4_5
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
