* Cross-coupled level shifter with current-limited pull-ups, vdd to vin
.subckt level_shifter in out vdd vin vss
* complement on vdd
xinvert in_n in vdd vss sg13g2_inv_1

* input pair
* L = 1 um lowers Vth enough to pull down against the limiters from 0.40 V at ss, 0 C
xnin set_n in vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnip set in_n vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* cross-coupled pull-ups
xpcn set_n set limit_n vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpcp set set_n limit vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* current limiters, always on
* narrow and long so the input pair wins at slow_cold, still well above the off leakage at fast_hot
xlimn limit_n vss vin vin sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xlimp limit vss vin vin sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* output inverter on vin
* long channels hold the crowbar current down while set_n rises through the limiter
xon out set_n vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xop out set_n vin vin sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends
