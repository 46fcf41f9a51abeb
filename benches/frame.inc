* common bench frame around the wurmep top: supplies, clocks, static words, tile decap
* The deck sets code, code_after, code_time, search_time, search_level, vdd_start and the loads.

.param word = 'floor(vdd / 0.005 + 0.5)'
.param vin_source_r = 0.05

* supplies
vsupply vin_src 0 {vdd}
rsupply vin_src vin {vin_source_r}
* the array's own supply pin, read by an ammeter
varray vin vin_array 0
vreference vref_src 0 {vref}
rreference vref_src vref 100

* clocks and reset, through source resistance
vclock clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rclock clk_src clk16_in 100
vrefclk refclk_src 0 pulse(0 {vdd} 200n 1n 1n 499n 1u)
rrefclk refclk_src refclk_in 1k
vreset rst_src 0 pwl(0 0 100n 0 101n {vdd})
rreset rst_src rst_n_in 1k
vsearch search_src 0 pwl(0 0 {search_time} 0 '{search_time} + 1n' {search_level})
rsearch search_src search_in 1k

* setpoint code, which may change once at code_time, and the static Vin word
vcode0 code0 0 pwl(0 '{vdd} * (floor(code / 1) - 2 * floor(code / 2))' {code_time} '{vdd} * (floor(code / 1) - 2 * floor(code / 2))' '{code_time} + 1n' '{vdd} * (floor(code_after / 1) - 2 * floor(code_after / 2))')
vcode1 code1 0 pwl(0 '{vdd} * (floor(code / 2) - 2 * floor(code / 4))' {code_time} '{vdd} * (floor(code / 2) - 2 * floor(code / 4))' '{code_time} + 1n' '{vdd} * (floor(code_after / 2) - 2 * floor(code_after / 4))')
vcode2 code2 0 pwl(0 '{vdd} * (floor(code / 4) - 2 * floor(code / 8))' {code_time} '{vdd} * (floor(code / 4) - 2 * floor(code / 8))' '{code_time} + 1n' '{vdd} * (floor(code_after / 4) - 2 * floor(code_after / 8))')
vcode3 code3 0 pwl(0 '{vdd} * (floor(code / 8) - 2 * floor(code / 16))' {code_time} '{vdd} * (floor(code / 8) - 2 * floor(code / 16))' '{code_time} + 1n' '{vdd} * (floor(code_after / 8) - 2 * floor(code_after / 16))')
vcode4 code4 0 pwl(0 '{vdd} * (floor(code / 16) - 2 * floor(code / 32))' {code_time} '{vdd} * (floor(code / 16) - 2 * floor(code / 32))' '{code_time} + 1n' '{vdd} * (floor(code_after / 16) - 2 * floor(code_after / 32))')
vword0 word0 0 '{vdd} * (floor(word / 1) - 2 * floor(word / 2))'
vword1 word1 0 '{vdd} * (floor(word / 2) - 2 * floor(word / 4))'
vword2 word2 0 '{vdd} * (floor(word / 4) - 2 * floor(word / 8))'
vword3 word3 0 '{vdd} * (floor(word / 8) - 2 * floor(word / 16))'
vword4 word4 0 '{vdd} * (floor(word / 16) - 2 * floor(word / 32))'
vword5 word5 0 '{vdd} * (floor(word / 32) - 2 * floor(word / 64))'
vword6 word6 0 '{vdd} * (floor(word / 64) - 2 * floor(word / 128))'
vword7 word7 0 '{vdd} * (floor(word / 128) - 2 * floor(word / 256))'
vword8 word8 0 '{vdd} * (floor(word / 256) - 2 * floor(word / 512))'

.include spice/wurmep.sp

* tile decap with its series resistance
ctile vdd decap_node 1n
rtile decap_node 0 0.2

xwurmep vin vin_array 0 vdd vref clk16_in refclk_in rst_n_in search_in
+ code0 code1 code2 code3 code4
+ word0 word1 word2 word3 word4 word5 word6 word7 word8
+ tile_clk hold0 hold1 hold2 hold3 hold4 rank ranked window wurmep

* the ring would otherwise rest at its balanced operating point
.ic v(xwurmep.xreplica.n1)=0

* start as after a long reset: the comparator's hold caps tracked vdd and vset at code 0,
* otherwise their operating-point charge kicks vset by up to 70 mV at the first track
.ic v(vdd)={vdd_start} v(xwurmep.vset)=0.40
.ic v(xwurmep.xcomp.gp)={vdd_start} v(xwurmep.xcomp.gm)=0.40

.model wurmep_ctrl_model d_cosim simulation="$ROOT/build/rtl/wurmep_ctrl_cosim.so"
* rshunt lets the operating point converge at slow_cold, where the disabled units float.
* trtol stays at 1, as ngspice sets it for a deck with XSPICE devices: with 7 the whole top still
* stalls where the dead-time trip fires the ph1 chain ("Run time of the transistor benches").
.options method=gear reltol=2e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12
