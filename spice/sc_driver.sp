* sc_driver: gate driver of one sc_array unit

* vdd is not used because S2 and S3 need no bootstrapped gate (S2 and S3 device sweep).
* The gates are drawn near minimum size instead of using kit cells, because the cells' own
* capacitance took 0.04 pJ of the 0.10 pJ budget at fast_hot. Every load here is under 15 fF.
* en is not latched. The controller moves it about 1 ns after clk16 rises, which can be
* before ph2 has fallen here, but that only trims or stretches the end of ph2 on a unit that
* is already in its ph2 state. ph1 starts at least 2 ns after clk16, so it always sees the new en.
.subckt sc_driver en ph1 ph2 g1 g2 g3 g4 vin vdd vss

* ph1: g1 low and g2 high while ph1 and en
xp1a g1 ph1 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; turns S1 off well inside the dead time
xp1b g1 en vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn1a g1 ph1 s1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u  ; stacked pair, widened to match the pull-up
xn1b s1 en vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xp2 g2 g1 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn2 g2 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; 12 fF load, sub-ns edges at slow_cold

* ph2: g3 and g4 high while ph2 and en
xp3a ph2n ph2 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; internal node, minimum
xp3b ph2n en vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xn3a ph2n ph2 s3 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xn3b s3 en vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xp4 g3 ph2n vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn4 g3 ph2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xp5 g4 ph2n vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn5 g4 ph2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* estimated gate wiring
xcw1 g1 vss cparasitic c=3f
xcw2 g2 vss cparasitic c=3f
xcw3 g3 vss cparasitic c=3f
xcw4 g4 vss cparasitic c=3f

.ends sc_driver
