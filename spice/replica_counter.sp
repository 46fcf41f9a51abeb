* Replica cycle counter: divide-by-2 prescaler and 4-bit Gray counter, on vdd
.subckt replica_counter clk g0 g1 g2 g3 vdd vss
* Five toggle flops in a ripple chain count tile_clk in binary, bit k on slave k. Master k holds
* bit k XOR bit k-1, so masters 2 to 4 and slave 4 carry the Gray code of the count halved. Stage 0
* is the prescaler, and stages 1 to 4 count its cycles with no next-state logic. Every one of the
* 32 states is a count, and exactly one output moves a count.
* Stage k takes its clock pair from the two inverter outputs of slave k-1 and toggles on the
* falling edge of bit k-1. Latches are static because the last stage holds for 16 replica
* periods (44 us at slow_cold).

* tile_clk complement
* 0.42/0.64 for the four gate pairs of stage 0 on clk_n
xnclk clk_n clk vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpclk clk_n clk vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u

* stage 0, prescaler on tile_clk
* master, open while clk is low
* 0.3 um gates in and around the loop, which never fight each other
xnmin0 slave0_n clk_n master0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmin0 slave0_n clk master0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* inverters at the kit's 1.5 P to N ratio
xnmi0 master0_n master0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmi0 master0_n master0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
xnmr0 master0_r master0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmr0 master0_r master0_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
xnmfb0 master0_r clk master0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmfb0 master0_r clk_n master0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* slave
xnsin0 master0_r clk slave0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsin0 master0_r clk_n slave0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* 0.42/0.64, both outputs clock the next stage's four gate pairs
xnsi0 slave0_n slave0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpsi0 slave0_n slave0 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u
xnsr0 slave0_r slave0_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpsr0 slave0_r slave0_n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u
xnsfb0 slave0_r clk_n slave0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsfb0 slave0_r clk slave0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* stage 1, count bit 1
* sizes as in stage 0 where no comment says otherwise
* master, open while bit 0 is high
xnmin1 slave1_n slave0_r master1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmin1 slave1_n slave0_n master1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnmi1 master1_n master1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmi1 master1_n master1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
xnmr1 master1_r master1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmr1 master1_r master1_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
xnmfb1 master1_r slave0_n master1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmfb1 master1_r slave0_r master1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* slave
xnsin1 master1_r slave0_n slave1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsin1 master1_r slave0_r slave1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnsi1 slave1_n slave1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpsi1 slave1_n slave1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u
xnsr1 slave1_r slave1_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpsr1 slave1_r slave1_n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u
xnsfb1 slave1_r slave0_r slave1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsfb1 slave1_r slave0_n slave1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* stage 2, g0 on the master
* master, open while bit 1 is high
xnmin2 slave2_n slave1_r master2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmin2 slave2_n slave1_n master2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnmi2 master2_n master2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmi2 master2_n master2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
* inv_1 size, drives a shifter input and 30 um of wire
xnmr2 g0 master2_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2146p as=0.2146p pd=2.06u ps=2.06u
xpmr2 g0 master2_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3248p as=0.3248p pd=2.82u ps=2.82u
xnmfb2 g0 slave1_n master2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmfb2 g0 slave1_r master2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* slave
xnsin2 g0 slave1_n slave2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsin2 g0 slave1_r slave2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnsi2 slave2_n slave2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpsi2 slave2_n slave2 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u
xnsr2 slave2_r slave2_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpsr2 slave2_r slave2_n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u
xnsfb2 slave2_r slave1_r slave2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsfb2 slave2_r slave1_n slave2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* stage 3, g1 on the master
* master, open while bit 2 is high
xnmin3 slave3_n slave2_r master3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmin3 slave3_n slave2_n master3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnmi3 master3_n master3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmi3 master3_n master3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
* inv_1 size, drives a shifter input and 30 um of wire
xnmr3 g1 master3_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2146p as=0.2146p pd=2.06u ps=2.06u
xpmr3 g1 master3_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3248p as=0.3248p pd=2.82u ps=2.82u
xnmfb3 g1 slave2_n master3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmfb3 g1 slave2_r master3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* slave
xnsin3 g1 slave2_n slave3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsin3 g1 slave2_r slave3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnsi3 slave3_n slave3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpsi3 slave3_n slave3 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u
xnsr3 slave3_r slave3_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
xpsr3 slave3_r slave3_n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.1856p as=0.1856p pd=1.86u ps=1.86u
xnsfb3 slave3_r slave2_r slave3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsfb3 slave3_r slave2_n slave3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* stage 4, g2 on the master, g3 on the slave
* master, open while bit 3 is high
xnmin4 slave4_n slave3_r master4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmin4 slave4_n slave3_n master4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnmi4 master4_n master4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmi4 master4_n master4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
* inv_1 size, drives a shifter input and 30 um of wire
xnmr4 g2 master4_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2146p as=0.2146p pd=2.06u ps=2.06u
xpmr4 g2 master4_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3248p as=0.3248p pd=2.82u ps=2.82u
xnmfb4 g2 slave3_n master4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpmfb4 g2 slave3_r master4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* slave
xnsin4 g2 slave3_n slave4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsin4 g2 slave3_r slave4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* 0.3/0.45, no stage after this one to clock
xnsi4 slave4_n slave4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsi4 slave4_n slave4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
* inv_1 size for the shifter
xnsr4 g3 slave4_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2146p as=0.2146p pd=2.06u ps=2.06u
xpsr4 g3 slave4_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3248p as=0.3248p pd=2.82u ps=2.82u
xnsfb4 g3 slave3_r slave4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpsfb4 g3 slave3_n slave4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* wire loads
* 0.2 fF on every storage node, because a node with no capacitance can carry a Newton try away
xcwmaster0 master0 vss cparasitic c=0.2f
xcwslave0 slave0 vss cparasitic c=0.2f
xcwmaster1 master1 vss cparasitic c=0.2f
xcwslave1 slave1 vss cparasitic c=0.2f
xcwmaster2 master2 vss cparasitic c=0.2f
xcwslave2 slave2 vss cparasitic c=0.2f
xcwmaster3 master3 vss cparasitic c=0.2f
xcwslave3 slave3 vss cparasitic c=0.2f
xcwmaster4 master4 vss cparasitic c=0.2f
xcwslave4 slave4 vss cparasitic c=0.2f
* clock pairs between stages, about 10 um each
xcwclk clk_n vss cparasitic c=1f
xcwslave0n slave0_n vss cparasitic c=1f
xcwslave0r slave0_r vss cparasitic c=1f
xcwslave1n slave1_n vss cparasitic c=1f
xcwslave1r slave1_r vss cparasitic c=1f
xcwslave2n slave2_n vss cparasitic c=1f
xcwslave2r slave2_r vss cparasitic c=1f
xcwslave3n slave3_n vss cparasitic c=1f
xcwslave3r slave3_r vss cparasitic c=1f
* outputs, about 30 um each to the shifters
xcwg0 g0 vss cparasitic c=4f
xcwg1 g1 vss cparasitic c=4f
xcwg2 g2 vss cparasitic c=4f
xcwg3 g3 vss cparasitic c=4f
.ends
