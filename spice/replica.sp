* Tile critical-path replica ring and tile clock buffer, on vdd
.subckt replica tile_clk vdd vss
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

* ring
xlogic n1 n3 low vdd vss sg13g2_xor2_1
xselect n2 low n1 high vdd vss sg13g2_mux2_1
xinvert n3 n2 vdd vss sg13g2_inv_1

* wire loads
* 8 fF per node keeps the period above 1.1x the pipeline path, flop setup included
xcw1 n1 vss cparasitic c=8f
xcw2 n2 vss cparasitic c=8f
xcw3 n3 vss cparasitic c=8f

* tile clock buffer
xclock tile_clk n3 vdd vss sg13g2_buf_4
.ends
