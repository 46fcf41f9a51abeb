* PMOS-input StrongARM comparator with NAND set-reset output latch
.subckt comparator inp inm clk up vin vss

* clock chain
* The input switches open on clk itself and the tail turns on three gate
* delays later. The evaluation kick then lands on the held gates, where it is
* common mode, and not on vset.
xmc1p clkn clk vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmc1n clkn clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
xmc2p clkd clkn vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmc2n clkd clkn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
xmc3p clkb clkd vin vin sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
xmc3n clkb clkd vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.06p as=0.06p pd=1.0u ps=1.0u

* track = nor(clk, clkd)
xmt1p nt clk vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmt2p track clkd nt vin sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmt1n track clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
xmt2n track clkd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u

* input track switches and hold caps, matched on both sides
* L = 0.5 um gives at most 15 kohm at ss, 0 C and 0.56 V, 6 ns against the hold cap.
xmsp inp track gp vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmsm inm track gm vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* 400 fF keeps the evaluation kick on the held gates, and its mismatch, small
xchp gp vss cap_cmim w=16.3u l=16.3u
xchm gm vss cap_cmim w=16.3u l=16.3u

* tail switch
* A weak tail lets the pair's source fall until the pair runs near weak inversion, which raises
* its gain before the latch and divides the latch's offset. At slow_cold it still decides within
* 10 ns of clk_cmp.
xmtail tail clkb vin vin sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* input pair, body at vin
* 7.8 um^2 each gives about 1.1 mV (1 sigma) of the pair's own. Twice the area takes that to
* 0.8 mV but costs about 1 uW more at fast_hot.
xminp pp gp tail vin sg13_lv_pmos w=5.6u l=1.4u ng=2 ad=0.84p as=1.68p pd=6.2u ps=12.4u
xminm pm gm tail vin sg13_lv_pmos w=5.6u l=1.4u ng=2 ad=0.84p as=1.68p pd=6.2u ps=12.4u

* regenerative latch
* L = 0.5 um for the lower NMOS threshold at ss and 0 C. The PMOS at L = 1 um doubled the
* offset of some mismatch samples.
xmlpp outp outm pp vin sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmlpm outm outp pm vin sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmlnp outp outm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmlnm outm outp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* reset to vss while clk is low
* Each mV of threshold mismatch here moves the trip by about 0.1 mV at fast_hot, so the minimum
* device (28 mV, 1 sigma) gave 3.5 mV of offset alone. At 0.3 um^2 (7 mV) it is about 1 mV a pair.
* pp and pm are released one gate before the tail turns on.
xmrpp pp clkn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmrpm pm clkn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmrop outp clkb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmrom outm clkb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* output inverters
* A weak long NMOS puts the trip point well above the common-mode rise of outp
* and outm (about one NMOS threshold) before regeneration, to avoid a set and reset together.
xmipp setb outp vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmipn setb outp vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
xmimp resetb outm vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmimn resetb outm vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u

* set-reset latch, up = nand(setb, upb)
xmsp1 up setb vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsp2 up upb vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsn1 up setb ns vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmsn2 ns upb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmrp1 upb resetb vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmrp2 upb up vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmrn1 upb resetb nr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmrn2 nr up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* estimated wire loads
xcwck clkb vss cparasitic c=2f
xcwtr track vss cparasitic c=1f
xcwgp gp vss cparasitic c=1f
xcwgm gm vss cparasitic c=1f
xcwt tail vss cparasitic c=1f
xcwpp pp vss cparasitic c=0.5f
xcwpm pm vss cparasitic c=0.5f
xcwop outp vss cparasitic c=1f
xcwom outm vss cparasitic c=1f
xcwup up vss cparasitic c=2f
.ends comparator
