* Tile pipeline bench load on vdd, clocked by tile_clk
.subckt tile_pipeline clk act vdd vss
xtie reset_off vdd vss sg13g2_tiehi

* flop clock
xclock ck clk vdd vss sg13g2_buf_8
xcwck ck vss cparasitic c=20f

* clock grid, the switched capacitance that runs while the data is frozen
xgrid1 grid_in clk vdd vss sg13g2_buf_16
* the kit's cells take no m, so the wide stages are the inv_16 devices with m
xgrid2n grid grid_in vss vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=12
xgrid2p grid grid_in vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=12
xcwgrid grid vss cparasitic c=2p

* data: q0 toggles and q1, q2 follow it, all frozen by act = 0
xstage0 q0 ck d0 reset_off vdd vss sg13g2_dfrbpq_1
xstage1 q1 ck d1 reset_off vdd vss sg13g2_dfrbpq_1
xstage2 q2 ck d2 reset_off vdd vss sg13g2_dfrbpq_1
xnext0 d0 q0 act vdd vss sg13g2_xor2_1
xnext1 d1 q1 q0 act vdd vss sg13g2_mux2_1
xnext2 d2 q2 q1 act vdd vss sg13g2_mux2_1

* wire loads on the critical path
xcwq0 q0 vss cparasitic c=3f
xcwq1 q1 vss cparasitic c=3f
xcwq2 q2 vss cparasitic c=3f
xcwd0 d0 vss cparasitic c=3f
xcwd1 d1 vss cparasitic c=3f
xcwd2 d2 vss cparasitic c=3f

* datapath switched capacitance, one driver chain per bit
xtap0 tap0 q0 vdd vss sg13g2_buf_4
xpre0n pre0 tap0 vss vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=2
xpre0p pre0 tap0 vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=2
xdrive0n bus0 pre0 vss vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=24
xdrive0p bus0 pre0 vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=24
xcwbus0 bus0 vss cparasitic c=6p
xtap1 tap1 q1 vdd vss sg13g2_buf_4
xpre1n pre1 tap1 vss vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=2
xpre1p pre1 tap1 vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=2
xdrive1n bus1 pre1 vss vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=24
xdrive1p bus1 pre1 vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=24
xcwbus1 bus1 vss cparasitic c=6p
xtap2 tap2 q2 vdd vss sg13g2_buf_4
xpre2n pre2 tap2 vss vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=2
xpre2p pre2 tap2 vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=2
xdrive2n bus2 pre2 vss vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=24
xdrive2p bus2 pre2 vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=24
xcwbus2 bus2 vss cparasitic c=6p

* idle logic, leakage only
xidle_tie idle vdd vss sg13g2_tielo
xidlen idle_out idle vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=100
xidlep idle_out idle vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=100
.ends
