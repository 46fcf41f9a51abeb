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

.subckt sc_array vin vdd vss
+ g1_0 g2_0 g3_0 g4_0 g1_1 g2_1 g3_1 g4_1 g1_2 g2_2 g3_2 g4_2 g1_3 g2_3 g3_3 g4_3 g1_4 g2_4 g3_4 g4_4 g1_5 g2_5 g3_5 g4_5

* The units of a group share its four gate lines. Their places in the common-centroid array
* are the layout's, so the unit numbers here only count.

* group 0
x0 vin vdd vss g1_0 g2_0 g3_0 g4_0 sc_unit

* group 1
x1 vin vdd vss g1_1 g2_1 g3_1 g4_1 sc_unit

* group 2
x2 vin vdd vss g1_2 g2_2 g3_2 g4_2 sc_unit
x3 vin vdd vss g1_2 g2_2 g3_2 g4_2 sc_unit

* group 3
x4 vin vdd vss g1_3 g2_3 g3_3 g4_3 sc_unit
x5 vin vdd vss g1_3 g2_3 g3_3 g4_3 sc_unit
x6 vin vdd vss g1_3 g2_3 g3_3 g4_3 sc_unit
x7 vin vdd vss g1_3 g2_3 g3_3 g4_3 sc_unit

* group 4
x8 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit
x9 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit
x10 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit
x11 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit
x12 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit
x13 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit
x14 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit
x15 vin vdd vss g1_4 g2_4 g3_4 g4_4 sc_unit

* group 5
x16 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x17 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x18 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x19 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x20 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x21 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x22 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x23 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x24 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x25 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x26 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x27 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x28 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x29 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x30 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit
x31 vin vdd vss g1_5 g2_5 g3_5 g4_5 sc_unit

.ends sc_array
