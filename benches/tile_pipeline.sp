* Tile pipeline bench load on vdd, clocked by tile_clk
.subckt tile_pipeline clk act vdd vss

* load per corner
* The replica runs over 100 times faster at fast_hot than at slow_cold, so the switched
* capacitance and the idle leakage are chosen per corner, and the deck knows the corner only by
* its Vin (vdd). idle_gates sets the leakage at 0.42 V (8 uA at slow_cold, 18 uA at typ, 14 uA at
* fast_hot), so that 0.48 V is cheaper per replica cycle at activity 0. At slow_cold we keep it as
* low as a 15 % lead allows, because there every microampere of leakage puts 23 pF on vdd, and the
* grid makes up the load above 25 uA. The data load sets activity 1: at fast_hot enough that
* 0.42 V wins by about 9 % within 180 uA, elsewhere a step of 10 % or more.
* All were set from runs of sweeps/tile_load.py.
.param grid_drive = {vdd < 1.14 ? 24 : (vdd < 1.26 ? 4 : 1)}
.param grid_wire = {vdd < 1.14 ? 67p : (vdd < 1.26 ? 2.5p : 0.05p)}
.param data_drive = {vdd < 1.14 ? 8 : (vdd < 1.26 ? 4 : 2)}
.param driver_length = {vdd < 1.14 ? 0.3u : 0.13u}
.param data_gates = {vdd < 1.14 ? 37 : (vdd < 1.26 ? 7 : 5)}
.param idle_gates = {vdd < 1.14 ? 13700 : (vdd < 1.26 ? 1930 : 46)}
.param idle_length = {vdd < 1.14 ? 2u : (vdd < 1.26 ? 1u : 0.7u)}

* register path
* the replica ring copies the xor2 and mux2 between the flops; reset pins sit on the rail
xstage0 q0 clk d0 vdd vdd vss sg13g2_dfrbpq_1
xstage1 q1 clk d1 vdd vdd vss sg13g2_dfrbpq_1
xnext0 d0 q0 act vdd vss sg13g2_xor2_1
xnext1 d1 q1 q0 act vdd vss sg13g2_mux2_1
xcwq0 q0 vss cparasitic c=3f
xcwq1 q1 vss cparasitic c=3f
xcwd0 d0 vss cparasitic c=3f
xcwd1 d1 vss cparasitic c=3f

* clock grid, switching at either activity
* The kit cells take no m, so the wide stages are device pairs with m. At slow_cold they are
* 0.3 um long, which gives the NMOS 18 times the current of minimum length at ss, 0 C and
* 0.42 V. Elsewhere minimum length keeps their own gate load small. The PMOS is three times as
* wide as the NMOS because at ss it is still the weaker.
xgridin grid_in clk vdd vss sg13g2_inv_4
xgridbn grid_mid grid_in vss vss sg13_lv_nmos w=11.84u l={driver_length} ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=1
xgridbp grid_mid grid_in vdd vdd sg13_lv_pmos w=35.84u l={driver_length} ng=32 ad=6.81e-12 as=7.146e-12 pd=4.8e-05 ps=5.084e-05 m=1
xgriddn grid grid_mid vss vss sg13_lv_nmos w=11.84u l={driver_length} ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m={grid_drive}
xgriddp grid grid_mid vdd vdd sg13_lv_pmos w=35.84u l={driver_length} ng=32 ad=6.81e-12 as=7.146e-12 pd=4.8e-05 ps=5.084e-05 m={grid_drive}
xcwgridin grid_in vss cparasitic c=5f
xcwgridmid grid_mid vss cparasitic c=10f
xcwgrid grid vss cparasitic c={grid_wire}

* datapath, switching only with act = 1
* Its load is gate capacitance, whose charge rises faster than vdd near threshold (1.20 times
* from 0.42 to 0.48 V at ff, 85 C, against 1.14 for a wire), so that 0.42 V can win at fast_hot.
xdatain data_in q1 vdd vss sg13g2_inv_4
xdatabn data_mid data_in vss vss sg13_lv_nmos w=11.84u l={driver_length} ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=1
xdatabp data_mid data_in vdd vdd sg13_lv_pmos w=35.84u l={driver_length} ng=32 ad=6.81e-12 as=7.146e-12 pd=4.8e-05 ps=5.084e-05 m=1
xdatadn bus data_mid vss vss sg13_lv_nmos w=11.84u l={driver_length} ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m={data_drive}
xdatadp bus data_mid vdd vdd sg13_lv_pmos w=35.84u l={driver_length} ng=32 ad=6.81e-12 as=7.146e-12 pd=4.8e-05 ps=5.084e-05 m={data_drive}
xfanout vss bus vss vss sg13_lv_nmos w=11u l=10u ng=1 ad=3.74e-12 as=3.74e-12 pd=2.268e-05 ps=2.268e-05 m={data_gates}
xcwdatain data_in vss cparasitic c=5f
xcwdatamid data_mid vss cparasitic c=10f
xcwbus bus vss cparasitic c=50f

* idle logic, leakage only
* The kit's NMOS leaks far less per um at short L (80 times less at 0.13 um than at 2 um at ss and
* 0 C) and more per um in wide fingers, so the idle devices use 10 um fingers, the widest the model
* covers, at the length that leaks most per um at each corner. Capacitance per um is the same.
xidle vdd vss vss vss sg13_lv_nmos w=20u l={idle_length} ng=2 ad=3.8e-12 as=6.8e-12 pd=2.076e-05 ps=4.136e-05 m={idle_gates}
.ends
