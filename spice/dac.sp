* 5-bit reference DAC, rppd string and binary tap tree (written by tools/make_dac.py)
.subckt dac vref c0 c1 c2 c3 c4 vset vin vss

* resistor string: one 5 kohm unit between neighbouring taps, and the 80 units below
* the first tap and the 17 above the last one in segments of 16 and 17 units
* w = 1 um, l = 19.2 um gives 5.0 kohm at res_typ (257 ohm/um plus 70 ohm of heads).
* A segment is one long device, so its heads count once, which is 0.1 % of its value.
xrb0 n16 vss vss rppd w=1e-6 l=311.25e-6 b=0
xrb1 n32 n16 vss rppd w=1e-6 l=311.25e-6 b=0
xrb2 n48 n32 vss rppd w=1e-6 l=311.25e-6 b=0
xrb3 n64 n48 vss rppd w=1e-6 l=311.25e-6 b=0
xrb4 n80 n64 vss rppd w=1e-6 l=311.25e-6 b=0
xr80 n81 n80 vss rppd w=1e-6 l=19.2e-6 b=0
xr81 n82 n81 vss rppd w=1e-6 l=19.2e-6 b=0
xr82 n83 n82 vss rppd w=1e-6 l=19.2e-6 b=0
xr83 n84 n83 vss rppd w=1e-6 l=19.2e-6 b=0
xr84 n85 n84 vss rppd w=1e-6 l=19.2e-6 b=0
xr85 n86 n85 vss rppd w=1e-6 l=19.2e-6 b=0
xr86 n87 n86 vss rppd w=1e-6 l=19.2e-6 b=0
xr87 n88 n87 vss rppd w=1e-6 l=19.2e-6 b=0
xr88 n89 n88 vss rppd w=1e-6 l=19.2e-6 b=0
xr89 n90 n89 vss rppd w=1e-6 l=19.2e-6 b=0
xr90 n91 n90 vss rppd w=1e-6 l=19.2e-6 b=0
xr91 n92 n91 vss rppd w=1e-6 l=19.2e-6 b=0
xr92 n93 n92 vss rppd w=1e-6 l=19.2e-6 b=0
xr93 n94 n93 vss rppd w=1e-6 l=19.2e-6 b=0
xr94 n95 n94 vss rppd w=1e-6 l=19.2e-6 b=0
xr95 n96 n95 vss rppd w=1e-6 l=19.2e-6 b=0
xr96 n97 n96 vss rppd w=1e-6 l=19.2e-6 b=0
xr97 n98 n97 vss rppd w=1e-6 l=19.2e-6 b=0
xr98 n99 n98 vss rppd w=1e-6 l=19.2e-6 b=0
xr99 n100 n99 vss rppd w=1e-6 l=19.2e-6 b=0
xr100 n101 n100 vss rppd w=1e-6 l=19.2e-6 b=0
xr101 n102 n101 vss rppd w=1e-6 l=19.2e-6 b=0
xr102 n103 n102 vss rppd w=1e-6 l=19.2e-6 b=0
xr103 n104 n103 vss rppd w=1e-6 l=19.2e-6 b=0
xr104 n105 n104 vss rppd w=1e-6 l=19.2e-6 b=0
xr105 n106 n105 vss rppd w=1e-6 l=19.2e-6 b=0
xr106 n107 n106 vss rppd w=1e-6 l=19.2e-6 b=0
xr107 n108 n107 vss rppd w=1e-6 l=19.2e-6 b=0
xr108 n109 n108 vss rppd w=1e-6 l=19.2e-6 b=0
xr109 n110 n109 vss rppd w=1e-6 l=19.2e-6 b=0
xr110 n111 n110 vss rppd w=1e-6 l=19.2e-6 b=0
xrt vref n111 vss rppd w=1e-6 l=330.72e-6 b=0

* code complements
xinv0 cb0 c0 vin vss sg13g2_inv_1
xinv1 cb1 c1 vin vss sg13g2_inv_1
xinv2 cb2 c2 vin vss sg13g2_inv_1
xinv3 cb3 c3 vin vss sg13g2_inv_1
xinv4 cb4 c4 vin vss sg13g2_inv_1

* tap tree, one level a bit, LSB at the taps
* NMOS only, because a PMOS has no drive at 0.40 to 0.555 V at ss and 0 C. L = 0.5 um sits at
* the kit's threshold minimum, 5 to 15 kohm each at ss and 0 C, so the five in series settle
* 2 pF within 1 mV in about 1.5 us.
xs0_0_0 n80 cb0 t0_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_0_1 n81 c0 t0_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_1_0 n82 cb0 t0_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_1_1 n83 c0 t0_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_2_0 n84 cb0 t0_2 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_2_1 n85 c0 t0_2 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_3_0 n86 cb0 t0_3 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_3_1 n87 c0 t0_3 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_4_0 n88 cb0 t0_4 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_4_1 n89 c0 t0_4 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_5_0 n90 cb0 t0_5 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_5_1 n91 c0 t0_5 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_6_0 n92 cb0 t0_6 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_6_1 n93 c0 t0_6 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_7_0 n94 cb0 t0_7 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_7_1 n95 c0 t0_7 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_8_0 n96 cb0 t0_8 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_8_1 n97 c0 t0_8 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_9_0 n98 cb0 t0_9 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_9_1 n99 c0 t0_9 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_10_0 n100 cb0 t0_10 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_10_1 n101 c0 t0_10 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_11_0 n102 cb0 t0_11 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_11_1 n103 c0 t0_11 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_12_0 n104 cb0 t0_12 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_12_1 n105 c0 t0_12 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_13_0 n106 cb0 t0_13 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_13_1 n107 c0 t0_13 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_14_0 n108 cb0 t0_14 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_14_1 n109 c0 t0_14 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_15_0 n110 cb0 t0_15 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs0_15_1 n111 c0 t0_15 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_0_0 t0_0 cb1 t1_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_0_1 t0_1 c1 t1_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_1_0 t0_2 cb1 t1_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_1_1 t0_3 c1 t1_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_2_0 t0_4 cb1 t1_2 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_2_1 t0_5 c1 t1_2 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_3_0 t0_6 cb1 t1_3 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_3_1 t0_7 c1 t1_3 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_4_0 t0_8 cb1 t1_4 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_4_1 t0_9 c1 t1_4 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_5_0 t0_10 cb1 t1_5 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_5_1 t0_11 c1 t1_5 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_6_0 t0_12 cb1 t1_6 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_6_1 t0_13 c1 t1_6 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_7_0 t0_14 cb1 t1_7 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs1_7_1 t0_15 c1 t1_7 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs2_0_0 t1_0 cb2 t2_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs2_0_1 t1_1 c2 t2_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs2_1_0 t1_2 cb2 t2_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs2_1_1 t1_3 c2 t2_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs2_2_0 t1_4 cb2 t2_2 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs2_2_1 t1_5 c2 t2_2 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs2_3_0 t1_6 cb2 t2_3 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs2_3_1 t1_7 c2 t2_3 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs3_0_0 t2_0 cb3 t3_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs3_0_1 t2_1 c3 t3_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs3_1_0 t2_2 cb3 t3_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs3_1_1 t2_3 c3 t3_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs4_0_0 t3_0 cb4 vset vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xs4_0_1 t3_1 c4 vset vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* hold capacitor, 2 pF
xchold vset vss cap_cmim w=36.5e-6 l=36.5e-6

* estimated wire load on vset
xcwset vset vss cparasitic c=30f
.ends dac
