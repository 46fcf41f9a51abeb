* sc_array: 32 flying-capacitor units of the 2:1 series-parallel converter

.subckt sc_unit vin vdd vss g1 g2 g3 g4

* flying capacitor, 2.5 pF; Metal5 plate on bot because bot swings less
xcf top bot cap_cmim w=40.82e-6 l=40.82e-6

* estimated plate and wire loads
xcbp bot vss cparasitic c=25f   ; Metal5 plate of 41 x 41 um to substrate
xcbw bot vss cparasitic c=6f    ; S2 and S4 drain wiring
xctw top vss cparasitic c=6f    ; S1 and S3 drain wiring

* ph1 switches
xs1 top g1 vin vin sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 0.67 kOhm at ss 0 C, Vgs -1.08 V
xs2 bot g2 vdd vss sg13_lv_nmos w=5u l=0.25u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  ; 1.7 kOhm at Vgs 0.58 V, Vsb 0.5 V, L from the device sweep

* ph2 switches
xs3 top g3 vdd vss sg13_lv_nmos w=5u l=0.25u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  ; same bias as S2
xs4 bot g4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 0.6 kOhm at Vgs 1.08 V

.ends sc_unit

.subckt sc_array vin vdd vss g1_0 g2_0 g3_0 g4_0 g1_1 g2_1 g3_1 g4_1 g1_2 g2_2 g3_2 g4_2 g1_3 g2_3
+ g3_3 g4_3 g1_4 g2_4 g3_4 g4_4 g1_5 g2_5 g3_5 g4_5 g1_6 g2_6 g3_6 g4_6 g1_7 g2_7 g3_7 g4_7 g1_8
+ g2_8 g3_8 g4_8 g1_9 g2_9 g3_9 g4_9 g1_10 g2_10 g3_10 g4_10 g1_11 g2_11 g3_11 g4_11 g1_12 g2_12
+ g3_12 g4_12 g1_13 g2_13 g3_13 g4_13 g1_14 g2_14 g3_14 g4_14 g1_15 g2_15 g3_15 g4_15 g1_16 g2_16
+ g3_16 g4_16 g1_17 g2_17 g3_17 g4_17 g1_18 g2_18 g3_18 g4_18 g1_19 g2_19 g3_19 g4_19 g1_20 g2_20
+ g3_20 g4_20 g1_21 g2_21 g3_21 g4_21 g1_22 g2_22 g3_22 g4_22 g1_23 g2_23 g3_23 g4_23 g1_24 g2_24
+ g3_24 g4_24 g1_25 g2_25 g3_25 g4_25 g1_26 g2_26 g3_26 g4_26 g1_27 g2_27 g3_27 g4_27 g1_28 g2_28
+ g3_28 g4_28 g1_29 g2_29 g3_29 g4_29 g1_30 g2_30 g3_30 g4_30 g1_31 g2_31 g3_31 g4_31

x0 vin vdd vss g1_0 g2_0 g3_0 g4_0 sc_unit
x1 vin vdd vss g1_1 g2_1 g3_1 g4_1 sc_unit
x2 vin vdd vss g1_2 g2_2 g3_2 g4_2 sc_unit
x3 vin vdd vss g1_3 g2_3 g3_3 g4_3 sc_unit
x4 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit
x5 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x6 vin vdd vss g1_6 g2_6 g3_6 g4_6 sc_unit
x7 vin vdd vss g1_7 g2_7 g3_7 g4_7 sc_unit
x8 vin vdd vss g1_8 g2_8 g3_8 g4_8 sc_unit
x9 vin vdd vss g1_9 g2_9 g3_9 g4_9 sc_unit
x10 vin vdd vss g1_10 g2_10 g3_10 g4_10 sc_unit
x11 vin vdd vss g1_11 g2_11 g3_11 g4_11 sc_unit
x12 vin vdd vss g1_12 g2_12 g3_12 g4_12 sc_unit
x13 vin vdd vss g1_13 g2_13 g3_13 g4_13 sc_unit
x14 vin vdd vss g1_14 g2_14 g3_14 g4_14 sc_unit
x15 vin vdd vss g1_15 g2_15 g3_15 g4_15 sc_unit
x16 vin vdd vss g1_16 g2_16 g3_16 g4_16 sc_unit
x17 vin vdd vss g1_17 g2_17 g3_17 g4_17 sc_unit
x18 vin vdd vss g1_18 g2_18 g3_18 g4_18 sc_unit
x19 vin vdd vss g1_19 g2_19 g3_19 g4_19 sc_unit
x20 vin vdd vss g1_20 g2_20 g3_20 g4_20 sc_unit
x21 vin vdd vss g1_21 g2_21 g3_21 g4_21 sc_unit
x22 vin vdd vss g1_22 g2_22 g3_22 g4_22 sc_unit
x23 vin vdd vss g1_23 g2_23 g3_23 g4_23 sc_unit
x24 vin vdd vss g1_24 g2_24 g3_24 g4_24 sc_unit
x25 vin vdd vss g1_25 g2_25 g3_25 g4_25 sc_unit
x26 vin vdd vss g1_26 g2_26 g3_26 g4_26 sc_unit
x27 vin vdd vss g1_27 g2_27 g3_27 g4_27 sc_unit
x28 vin vdd vss g1_28 g2_28 g3_28 g4_28 sc_unit
x29 vin vdd vss g1_29 g2_29 g3_29 g4_29 sc_unit
x30 vin vdd vss g1_30 g2_30 g3_30 g4_30 sc_unit
x31 vin vdd vss g1_31 g2_31 g3_31 g4_31 sc_unit

.ends sc_array
