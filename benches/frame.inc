* common bench frame around the wurmep top: supplies, clocks, static words, tile decap
* The deck sets code, code_after, search_time, search_level, vdd_start, vset_start and the loads.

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

* setpoint code, which moves to code_after while the node move is high, and the static Vin word
* move rests low unless a deck drives it. The parentheses are needed: without them ngspice
* read {a} + {b} * v(move) as a + b whatever move was.
.param before0 = 'floor(code / 1) - 2 * floor(code / 2)' after0 = 'floor(code_after / 1) - 2 * floor(code_after / 2)'
.param before1 = 'floor(code / 2) - 2 * floor(code / 4)' after1 = 'floor(code_after / 2) - 2 * floor(code_after / 4)'
.param before2 = 'floor(code / 4) - 2 * floor(code / 8)' after2 = 'floor(code_after / 4) - 2 * floor(code_after / 8)'
.param before3 = 'floor(code / 8) - 2 * floor(code / 16)' after3 = 'floor(code_after / 8) - 2 * floor(code_after / 16)'
.param before4 = 'floor(code / 16) - 2 * floor(code / 32)' after4 = 'floor(code_after / 16) - 2 * floor(code_after / 32)'
rmove move 0 1meg
bcode0 code0 0 v = ({vdd * before0}) + ({after0 - before0}) * v(move)
bcode1 code1 0 v = ({vdd * before1}) + ({after1 - before1}) * v(move)
bcode2 code2 0 v = ({vdd * before2}) + ({after2 - before2}) * v(move)
bcode3 code3 0 v = ({vdd * before3}) + ({after3 - before3}) * v(move)
bcode4 code4 0 v = ({vdd * before4}) + ({after4 - before4}) * v(move)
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
.param c_tile = 1n
ctile vdd decap_node {c_tile}
rtile decap_node 0 0.2

xwurmep vin vin_array 0 vdd vref clk16_in refclk_in rst_n_in search_in
+ code0 code1 code2 code3 code4
+ word0 word1 word2 word3 word4 word5 word6 word7 word8
+ tile_clk hold0 hold1 hold2 hold3 hold4 rank ranked window wurmep

* the ring would otherwise rest at its balanced operating point
.ic v(xwurmep.xreplica.n1)=0

* start as after a long reset: the comparator's hold caps tracked vdd and vset, otherwise
* their operating-point charge kicks vset by up to 70 mV at the first track
.ic v(vdd)={vdd_start} v(xwurmep.vset)={vset_start}
.ic v(xwurmep.xcomp.gp)={vdd_start} v(xwurmep.xcomp.gm)={vset_start}

.model wurmep_ctrl_model d_cosim simulation="$ROOT/build/rtl/wurmep_ctrl_cosim.so"
* rshunt lets the operating point converge at slow_cold, where the disabled units float.
* Every deck that includes this frame also caps its time step at 0.2 ns in its .tran line, and
* the configuration sets xtrtol to 7. Without the cap a long Newton try across a fast edge can run
* away to NaN with the kit's OSDI models, and ngspice retries from there until the run stops
* (failure note "Solver stalls where a slow, high-gain trip fires the ph1 chain").
.options method=gear reltol=2e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12 klu
