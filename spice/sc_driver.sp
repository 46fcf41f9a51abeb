* sc_driver: gate driver of one sc_array unit

* vdd is not used because S2 and S3 need no bootstrapped gate (S2 and S3 device sweep).
* The gates are drawn near minimum size instead of using kit cells, because the cells' own
* capacitance took 0.04 pJ of the 0.10 pJ budget at fast_hot. Every load here is under 15 fF.
* ph1 and ph2 arrive already gated with the unit's group enable, retimed in phase_gen, so a
* disabled unit sees both low and holds every switch off. The top writes the drivers of a
* group as one instance with m equal to the group's size.
.subckt sc_driver ph1 ph2 g1 g2 g3 g4 vin vdd vss

* ph1: g1 low and g2 high
xp1 g1 ph1 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; turns S1 off well inside the dead time
xn1 g1 ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xp2 g2 g1 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn2 g2 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; 12 fF load, sub-ns edges at slow_cold

* ph2: g3 and g4 high
xp3 ph2n ph2 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; internal node, minimum
xn3 ph2n ph2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xp4 g3 ph2n vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn4 g3 ph2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xp5 g4 ph2n vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn5 g4 ph2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* estimated gate wiring
xcw1 g1 vss cparasitic c=3f
xcw2 g2 vss cparasitic c=3f
xcw3 g3 vss cparasitic c=3f
xcw4 g4 vss cparasitic c=3f
xcwn ph2n vss cparasitic c=1f

.ends sc_driver
