* phase_gen: non-overlapping phases, group enables and comparator clock

.subckt phase_gen clk16 en0 en1 en2 en3 en4 en5 ph1_0 ph2_0 ph1_1 ph2_1 ph1_2 ph2_2
+ ph1_3 ph2_3 ph1_4 ph2_4 ph1_5 ph2_5 clk_cmp vin vss

* dead time
* Both delays in this block are rppd RCs, because gate delays spread 1.3x from typ to
* slow_cold while an RC moves only with the resistor's 10 % corners.
xia clkb clk16 vin vss sg13g2_inv_1
xrd clkb dlyb vss rppd w=0.5e-6 l=250e-6 b=0   ; 131 kOhm into its own 13 fF and the 5 fF below, 2.0 ns of dead time at fast_hot
xcwd dlyb vss cparasitic c=5f
* The dead-time trip is a short-channel inverter on purpose. A long starved trip has so much gain
* that its output stays flat until the ramp is at mid-rail and then fires the whole ph1 chain
* inside one long time step, which the solver could not recover from. The crowbar of a short
* inverter on a 1 ns ramp costs about 0.3 uW.
xmdp clkd dlyb vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; 1.7x the NMOS, trip near mid-rail
xmdn clkd dlyb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xcwc clkd vss cparasitic c=2f

* ph1 needs clk16 and its delayed copy high, ph2 needs both low
* The group gates take ph1 and ph2 inverted, so ph1 itself is never formed.
xn1 ph1n clk16 clkd vin vss sg13g2_nand2_1
xn2 ph2 clk16 clkd vin vss sg13g2_nor2_1
xi2 ph2n ph2 vin vss sg13g2_inv_1

* enable retiming
* The group latches are open only in the dead time before ph1, which starts once ph2 has
* fallen and ends as ph1 rises. A group's phases can then only start or stop whole: an enable
* edge at any other time of the cycle waits for the next dead time.
xopen open ph2 clkd vin vss sg13g2_nor2_1
xopenb open_n open vin vss sg13g2_inv_1
xcwo open vss cparasitic c=12f   ; six latches at 45 um pitch
xcwon open_n vss cparasitic c=12f

* group 0, 1 unit
xpass0p hold0 open_n en0 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass0n hold0 open en0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; full pass gate, 3 fF to move in the dead time
xkeep0p off0 hold0 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkeep0n off0 hold0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; drives two gating inputs
xback0p back0 open vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback0pi hold0 off0 back0 vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback0ni hold0 off0 backn0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback0n backn0 open_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  ; keeper, minimum, off while open
xcwh0 hold0 vss cparasitic c=1f
xcwf0 off0 vss cparasitic c=2f
xg10 ph1_0 ph1n off0 vin vss sg13g2_nor2_1   ; the _2 gates drive the 8 and 16 unit lines
xg20 ph2_0 ph2n off0 vin vss sg13g2_nor2_1
xcw10 ph1_0 vss cparasitic c=10f
xcw20 ph2_0 vss cparasitic c=10f

* group 1, 1 unit
xpass1p hold1 open_n en1 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass1n hold1 open en1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkeep1p off1 hold1 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkeep1n off1 hold1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xback1p back1 open vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback1pi hold1 off1 back1 vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback1ni hold1 off1 backn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback1n backn1 open_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xcwh1 hold1 vss cparasitic c=1f
xcwf1 off1 vss cparasitic c=2f
xg11 ph1_1 ph1n off1 vin vss sg13g2_nor2_1
xg21 ph2_1 ph2n off1 vin vss sg13g2_nor2_1
xcw11 ph1_1 vss cparasitic c=10f
xcw21 ph2_1 vss cparasitic c=10f

* group 2, 2 units
xpass2p hold2 open_n en2 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass2n hold2 open en2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkeep2p off2 hold2 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkeep2n off2 hold2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xback2p back2 open vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback2pi hold2 off2 back2 vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback2ni hold2 off2 backn2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback2n backn2 open_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xcwh2 hold2 vss cparasitic c=1f
xcwf2 off2 vss cparasitic c=2f
xg12 ph1_2 ph1n off2 vin vss sg13g2_nor2_1
xg22 ph2_2 ph2n off2 vin vss sg13g2_nor2_1
xcw12 ph1_2 vss cparasitic c=15f
xcw22 ph2_2 vss cparasitic c=15f

* group 3, 4 units
xpass3p hold3 open_n en3 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass3n hold3 open en3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkeep3p off3 hold3 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkeep3n off3 hold3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xback3p back3 open vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback3pi hold3 off3 back3 vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback3ni hold3 off3 backn3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback3n backn3 open_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xcwh3 hold3 vss cparasitic c=1f
xcwf3 off3 vss cparasitic c=2f
xg13 ph1_3 ph1n off3 vin vss sg13g2_nor2_1
xg23 ph2_3 ph2n off3 vin vss sg13g2_nor2_1
xcw13 ph1_3 vss cparasitic c=25f
xcw23 ph2_3 vss cparasitic c=25f

* group 4, 8 units
xpass4p hold4 open_n en4 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass4n hold4 open en4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkeep4p off4 hold4 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkeep4n off4 hold4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xback4p back4 open vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback4pi hold4 off4 back4 vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback4ni hold4 off4 backn4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback4n backn4 open_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xcwh4 hold4 vss cparasitic c=1f
xcwf4 off4 vss cparasitic c=2f
xg14 ph1_4 ph1n off4 vin vss sg13g2_nor2_2
xg24 ph2_4 ph2n off4 vin vss sg13g2_nor2_2
xcw14 ph1_4 vss cparasitic c=40f
xcw24 ph2_4 vss cparasitic c=40f

* group 5, 16 units
xpass5p hold5 open_n en5 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpass5n hold5 open en5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkeep5p off5 hold5 vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkeep5n off5 hold5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xback5p back5 open vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback5pi hold5 off5 back5 vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback5ni hold5 off5 backn5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xback5n backn5 open_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xcwh5 hold5 vss cparasitic c=1f
xcwf5 off5 vss cparasitic c=2f
xg15 ph1_5 ph1n off5 vin vss sg13g2_nor2_2
xg25 ph2_5 ph2n off5 vin vss sg13g2_nor2_2
xcw15 ph1_5 vss cparasitic c=80f
xcw25 ph2_5 vss cparasitic c=80f

* comparator clock
* clk_cmp must land mid-ph2 at typ and no later than 18 ns after clk16 falls at slow_cold.
* The resistor's own end capacitance is the timing capacitor, which costs less than a MIM.
xrt clkb timer vss rppd w=0.5e-6 l=800e-6 b=0   ; 417 kOhm with its own 38 fF and the 5 fF below
xcwt timer vss cparasitic c=5f
xmr timer clk16 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clears the timer in under 1 ns while clk16 is high

* The timer spends about 20 ns of every cycle in the band where both halves of its trip conduct.
* A short inverter there drew 0.7 uW at typ and 3.6 uW at fast_hot, nearly all of it crowbar, so
* each half is one minimum-width device at L = 1 um. Its output still falls over 4 to 5 ns, and
* it drives only clk_cmp's inverter, not the ph1 chain.
xmtp timern timer vin vin sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; 2x the NMOS, trip near mid-rail
xmtn timern timer vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xcwtn timern vss cparasitic c=2f
xmcp clk_cmp timern vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; 20 fF comparator clock input
xmcn clk_cmp timern vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

.ends phase_gen
