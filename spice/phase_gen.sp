* phase_gen: non-overlapping phases, row gating and comparator clock

.subckt phase_gen clk16 en0 en8 en16 en24 ph1_0 ph2_0 ph1_1 ph2_1 ph1_2 ph2_2 ph1_3 ph2_3
+ clk_cmp vin vss

* dead time
* Both delays in this block are rppd RCs, because gate delays spread 1.3x from typ to
* slow_cold while an RC moves only with the resistor's 10 % corners.
xia clkb clk16 vin vss sg13g2_inv_1
xrd clkb dlyb vss rppd w=0.5e-6 l=250e-6 b=0   ; 131 kOhm into its own 13 fF and the 5 fF below, 2.0 ns of dead time at fast_hot
xcwd dlyb vss cparasitic c=5f
* The trip stages are short-channel inverters on purpose. A long starved trip has so much gain
* that its output stays flat until the ramp is at mid-rail and then fires the whole ph1 chain
* inside one long time step, which the solver could not recover from. The crowbar of a short
* inverter on a 1 ns ramp costs about 0.3 uW.
xmdp clkd dlyb vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; 1.7x the NMOS, trip near mid-rail
xmdn clkd dlyb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xcwc clkd vss cparasitic c=2f

* ph1 needs clk16 and its delayed copy high, ph2 needs both low
xn1 ph1n clk16 clkd vin vss sg13g2_nand2_1
xi1 ph1 ph1n vin vss sg13g2_inv_1
xn2 ph2 clk16 clkd vin vss sg13g2_nor2_1

* row gating and line drivers
xg10 ph1n_0 ph1 en0 vin vss sg13g2_nand2_1
xb10 ph1_0 ph1n_0 vin vss sg13g2_inv_1
xg20 ph2n_0 ph2 en0 vin vss sg13g2_nand2_1
xb20 ph2_0 ph2n_0 vin vss sg13g2_inv_1

xg11 ph1n_1 ph1 en8 vin vss sg13g2_nand2_1
xb11 ph1_1 ph1n_1 vin vss sg13g2_inv_1
xg21 ph2n_1 ph2 en8 vin vss sg13g2_nand2_1
xb21 ph2_1 ph2n_1 vin vss sg13g2_inv_1

xg12 ph1n_2 ph1 en16 vin vss sg13g2_nand2_1
xb12 ph1_2 ph1n_2 vin vss sg13g2_inv_1
xg22 ph2n_2 ph2 en16 vin vss sg13g2_nand2_1
xb22 ph2_2 ph2n_2 vin vss sg13g2_inv_1

xg13 ph1n_3 ph1 en24 vin vss sg13g2_nand2_1
xb13 ph1_3 ph1n_3 vin vss sg13g2_inv_1
xg23 ph2n_3 ph2 en24 vin vss sg13g2_nand2_1
xb23 ph2_3 ph2n_3 vin vss sg13g2_inv_1

* estimated row wiring, 8 units at 45 um pitch
xcw10 ph1_0 vss cparasitic c=40f
xcw20 ph2_0 vss cparasitic c=40f
xcw11 ph1_1 vss cparasitic c=40f
xcw21 ph2_1 vss cparasitic c=40f
xcw12 ph1_2 vss cparasitic c=40f
xcw22 ph2_2 vss cparasitic c=40f
xcw13 ph1_3 vss cparasitic c=40f
xcw23 ph2_3 vss cparasitic c=40f

* comparator clock
* clk_cmp must land mid-ph2 at typ and no later than 18 ns after clk16 falls at slow_cold.
* The resistor's own end capacitance is the timing capacitor, which costs less than a MIM.
xrt clkb timer vss rppd w=0.5e-6 l=800e-6 b=0   ; 417 kOhm with its own 38 fF and the 5 fF below
xcwt timer vss cparasitic c=5f
xmr timer clk16 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clears the timer in under 1 ns while clk16 is high

xmtp timern timer vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; short trip stage as in the dead time, near mid-rail
xmtn timern timer vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xcwtn timern vss cparasitic c=2f
xmcp clk_cmp timern vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; 20 fF comparator clock input
xmcn clk_cmp timern vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

.ends phase_gen
