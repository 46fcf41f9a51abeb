* Replica cycle counter: divide-by-2 prescaler and 4-bit Gray counter, on vdd
.subckt replica_counter clk g0 g1 g2 g3 vdd vss
* reset pins held high, every flop state counts on
xtie reset_off vdd vss sg13g2_tiehi

* prescaler, one toggling flop whose two states both lie on its cycle
* drive 1 throughout, because no net inside drives more than five cell inputs
xprescale stage clk stage_n reset_off vdd vss sg13g2_dfrbpq_1
xinvert stage_n stage vdd vss sg13g2_inv_1

* parity of the Gray word
xparity01 x01 g0 g1 vdd vss sg13g2_xor2_1
xparity23 x23 g2 g3 vdd vss sg13g2_xor2_1
xparity parity x01 x23 vdd vss sg13g2_xor2_1

* toggle terms, active low
* even parity toggles g0, odd parity toggles the bit above the lowest one set
xtoggle1 t1_n parity g0 vdd vss sg13g2_nand2_1
xtoggle2 t2_n g0 parity g1 vdd vss sg13g2_nand3b_1
xlow01 low01 g0 g1 vdd vss sg13g2_nor2_1
xtoggle3 t3_n parity low01 vdd vss sg13g2_nand2_1

* next state
xnext0 d0 g0 parity vdd vss sg13g2_xnor2_1
xnext1 d1 g1 t1_n vdd vss sg13g2_xnor2_1
xnext2 d2 g2 t2_n vdd vss sg13g2_xnor2_1
xnext3 d3 g3 t3_n vdd vss sg13g2_xnor2_1

* Gray register
xgray0 g0 stage d0 reset_off vdd vss sg13g2_dfrbpq_1
xgray1 g1 stage d1 reset_off vdd vss sg13g2_dfrbpq_1
xgray2 g2 stage d2 reset_off vdd vss sg13g2_dfrbpq_1
xgray3 g3 stage d3 reset_off vdd vss sg13g2_dfrbpq_1
.ends
