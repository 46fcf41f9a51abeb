wurmep group enable retiming: enable edges swept over the clk16 cycle (written by tools/make_driver_bench.py)

* Group 0 is enabled and disabled once for each edge time, group 1 is always on and gives
* the full ph1 and ph2 widths of the same cycle. The edges have the 0.2 ns slope of the
* controller's output bridge, and {vdd} is Vin.
.options method=gear reltol=2e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12 klu
.param period=6.25e-08
.param tstop=9.0625e-06

* supplies
vsupply vin 0 {vdd}
vtile vdd 0 0.45

* clock through the top's input buffer
vclock clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rclock clk_src clk16_in 100
xclkbuf clk16 clk16_in vin 0 sg13g2_buf_2

* enables
ven0 en0 0 pwl(
+ 0 0
+ 1.25e-07 0
+ 1.252e-07 {vdd}
+ 1.875e-07 {vdd}
+ 1.877e-07 0
+ 2.501e-07 0
+ 2.503e-07 {vdd}
+ 3.126e-07 {vdd}
+ 3.128e-07 0
+ 3.752e-07 0
+ 3.754e-07 {vdd}
+ 4.377e-07 {vdd}
+ 4.379e-07 0
+ 5.003e-07 0
+ 5.005e-07 {vdd}
+ 5.628e-07 {vdd}
+ 5.63e-07 0
+ 6.254e-07 0
+ 6.256e-07 {vdd}
+ 6.879e-07 {vdd}
+ 6.881e-07 0
+ 7.505e-07 0
+ 7.507e-07 {vdd}
+ 8.13e-07 {vdd}
+ 8.132e-07 0
+ 8.756e-07 0
+ 8.758e-07 {vdd}
+ 9.381e-07 {vdd}
+ 9.383e-07 0
+ 1.0007e-06 0
+ 1.0009e-06 {vdd}
+ 1.0632e-06 {vdd}
+ 1.0634e-06 0
+ 1.1258e-06 0
+ 1.126e-06 {vdd}
+ 1.1883e-06 {vdd}
+ 1.1885e-06 0
+ 1.2509e-06 0
+ 1.2511e-06 {vdd}
+ 1.3134e-06 {vdd}
+ 1.3136e-06 0
+ 1.376e-06 0
+ 1.3762e-06 {vdd}
+ 1.4385e-06 {vdd}
+ 1.4387e-06 0
+ 1.5011e-06 0
+ 1.5013e-06 {vdd}
+ 1.5636e-06 {vdd}
+ 1.5638e-06 0
+ 1.6262e-06 0
+ 1.6264e-06 {vdd}
+ 1.6887e-06 {vdd}
+ 1.6889e-06 0
+ 1.7513e-06 0
+ 1.7515e-06 {vdd}
+ 1.8138e-06 {vdd}
+ 1.814e-06 0
+ 1.8764e-06 0
+ 1.8766e-06 {vdd}
+ 1.9389e-06 {vdd}
+ 1.9391e-06 0
+ 2.0015e-06 0
+ 2.0017e-06 {vdd}
+ 2.064e-06 {vdd}
+ 2.0642e-06 0
+ 2.1266e-06 0
+ 2.1268e-06 {vdd}
+ 2.1891e-06 {vdd}
+ 2.1893e-06 0
+ 2.2517e-06 0
+ 2.2519e-06 {vdd}
+ 2.3142e-06 {vdd}
+ 2.3144e-06 0
+ 2.3768e-06 0
+ 2.377e-06 {vdd}
+ 2.4393e-06 {vdd}
+ 2.4395e-06 0
+ 2.5019e-06 0
+ 2.5021e-06 {vdd}
+ 2.5644e-06 {vdd}
+ 2.5646e-06 0
+ 2.62695e-06 0
+ 2.62715e-06 {vdd}
+ 2.68945e-06 {vdd}
+ 2.68965e-06 0
+ 2.752e-06 0
+ 2.7522e-06 {vdd}
+ 2.8145e-06 {vdd}
+ 2.8147e-06 0
+ 2.8771e-06 0
+ 2.8773e-06 {vdd}
+ 2.9396e-06 {vdd}
+ 2.9398e-06 0
+ 3.0022e-06 0
+ 3.0024e-06 {vdd}
+ 3.0647e-06 {vdd}
+ 3.0649e-06 0
+ 3.1273e-06 0
+ 3.1275e-06 {vdd}
+ 3.1898e-06 {vdd}
+ 3.19e-06 0
+ 3.2524e-06 0
+ 3.2526e-06 {vdd}
+ 3.3149e-06 {vdd}
+ 3.3151e-06 0
+ 3.3775e-06 0
+ 3.3777e-06 {vdd}
+ 3.44e-06 {vdd}
+ 3.4402e-06 0
+ 3.5026e-06 0
+ 3.5028e-06 {vdd}
+ 3.5651e-06 {vdd}
+ 3.5653e-06 0
+ 3.6277e-06 0
+ 3.6279e-06 {vdd}
+ 3.6902e-06 {vdd}
+ 3.6904e-06 0
+ 3.7528e-06 0
+ 3.753e-06 {vdd}
+ 3.8153e-06 {vdd}
+ 3.8155e-06 0
+ 3.8779e-06 0
+ 3.8781e-06 {vdd}
+ 3.9404e-06 {vdd}
+ 3.9406e-06 0
+ 4.003e-06 0
+ 4.0032e-06 {vdd}
+ 4.0655e-06 {vdd}
+ 4.0657e-06 0
+ 4.1281e-06 0
+ 4.1283e-06 {vdd}
+ 4.1906e-06 {vdd}
+ 4.1908e-06 0
+ 4.2532e-06 0
+ 4.2534e-06 {vdd}
+ 4.3157e-06 {vdd}
+ 4.3159e-06 0
+ 4.3783e-06 0
+ 4.3785e-06 {vdd}
+ 4.4408e-06 {vdd}
+ 4.441e-06 0
+ 4.5034e-06 0
+ 4.5036e-06 {vdd}
+ 4.5659e-06 {vdd}
+ 4.5661e-06 0
+ 4.6285e-06 0
+ 4.6287e-06 {vdd}
+ 4.691e-06 {vdd}
+ 4.6912e-06 0
+ 4.7536e-06 0
+ 4.7538e-06 {vdd}
+ 4.8161e-06 {vdd}
+ 4.8163e-06 0
+ 4.8787e-06 0
+ 4.8789e-06 {vdd}
+ 4.9412e-06 {vdd}
+ 4.9414e-06 0
+ 5.0038e-06 0
+ 5.004e-06 {vdd}
+ 5.0663e-06 {vdd}
+ 5.0665e-06 0
+ 5.1289e-06 0
+ 5.1291e-06 {vdd}
+ 5.1914e-06 {vdd}
+ 5.1916e-06 0
+ 5.25391e-06 0
+ 5.25411e-06 {vdd}
+ 5.31641e-06 {vdd}
+ 5.31661e-06 0
+ 5.38086e-06 0
+ 5.38106e-06 {vdd}
+ 5.44336e-06 {vdd}
+ 5.44356e-06 0
+ 5.50781e-06 0
+ 5.50801e-06 {vdd}
+ 5.57031e-06 {vdd}
+ 5.57051e-06 0
+ 5.63477e-06 0
+ 5.63497e-06 {vdd}
+ 5.69727e-06 {vdd}
+ 5.69747e-06 0
+ 5.76172e-06 0
+ 5.76192e-06 {vdd}
+ 5.82422e-06 {vdd}
+ 5.82442e-06 0
+ 5.88867e-06 0
+ 5.88887e-06 {vdd}
+ 5.95117e-06 {vdd}
+ 5.95137e-06 0
+ 6.01563e-06 0
+ 6.01583e-06 {vdd}
+ 6.07813e-06 {vdd}
+ 6.07832e-06 0
+ 6.14258e-06 0
+ 6.14278e-06 {vdd}
+ 6.20508e-06 {vdd}
+ 6.20528e-06 0
+ 6.26953e-06 0
+ 6.26973e-06 {vdd}
+ 6.33203e-06 {vdd}
+ 6.33223e-06 0
+ 6.39648e-06 0
+ 6.39668e-06 {vdd}
+ 6.45898e-06 {vdd}
+ 6.45918e-06 0
+ 6.52344e-06 0
+ 6.52364e-06 {vdd}
+ 6.58594e-06 {vdd}
+ 6.58614e-06 0
+ 6.65039e-06 0
+ 6.65059e-06 {vdd}
+ 6.71289e-06 {vdd}
+ 6.71309e-06 0
+ 6.77734e-06 0
+ 6.77754e-06 {vdd}
+ 6.83984e-06 {vdd}
+ 6.84004e-06 0
+ 6.9043e-06 0
+ 6.9045e-06 {vdd}
+ 6.9668e-06 {vdd}
+ 6.967e-06 0
+ 7.03125e-06 0
+ 7.03145e-06 {vdd}
+ 7.09375e-06 {vdd}
+ 7.09395e-06 0
+ 7.1582e-06 0
+ 7.1584e-06 {vdd}
+ 7.2207e-06 {vdd}
+ 7.2209e-06 0
+ 7.28516e-06 0
+ 7.28536e-06 {vdd}
+ 7.34766e-06 {vdd}
+ 7.34786e-06 0
+ 7.41211e-06 0
+ 7.41231e-06 {vdd}
+ 7.47461e-06 {vdd}
+ 7.47481e-06 0
+ 7.53906e-06 0
+ 7.53926e-06 {vdd}
+ 7.60156e-06 {vdd}
+ 7.60176e-06 0
+ 7.66602e-06 0
+ 7.66622e-06 {vdd}
+ 7.72852e-06 {vdd}
+ 7.72872e-06 0
+ 7.79297e-06 0
+ 7.79317e-06 {vdd}
+ 7.85547e-06 {vdd}
+ 7.85567e-06 0
+ 7.91992e-06 0
+ 7.92012e-06 {vdd}
+ 7.98242e-06 {vdd}
+ 7.98262e-06 0
+ 8.04687e-06 0
+ 8.04707e-06 {vdd}
+ 8.10937e-06 {vdd}
+ 8.10957e-06 0
+ 8.17383e-06 0
+ 8.17403e-06 {vdd}
+ 8.23633e-06 {vdd}
+ 8.23653e-06 0
+ 8.30078e-06 0
+ 8.30098e-06 {vdd}
+ 8.36328e-06 {vdd}
+ 8.36348e-06 0
+ 8.42773e-06 0
+ 8.42793e-06 {vdd}
+ 8.49023e-06 {vdd}
+ 8.49043e-06 0
+ 8.55469e-06 0
+ 8.55489e-06 {vdd}
+ 8.61719e-06 {vdd}
+ 8.61739e-06 0
+ 8.68164e-06 0
+ 8.68184e-06 {vdd}
+ 8.74414e-06 {vdd}
+ 8.74434e-06 0
+ 8.80859e-06 0
+ 8.80879e-06 {vdd}
+ 8.87109e-06 {vdd}
+ 8.87129e-06 0
+ 8.93555e-06 0
+ 8.93575e-06 {vdd}
+ 8.99805e-06 {vdd}
+ 8.99825e-06 0
+ )
ven1 en1 0 {vdd}
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0

* phases, two groups driven, each into its one unit
xphase clk16 en0 en1 en2 en3 en4 en5 ph1_0 ph2_0 ph1_1 ph2_1 ph1_2 ph2_2
+ ph1_3 ph2_3 ph1_4 ph2_4 ph1_5 ph2_5 clk_cmp vin 0 phase_gen
xccmp clk_cmp 0 cparasitic c=20f
xdrv0 ph1_0 ph2_0 g1_0 g2_0 g3_0 g4_0 vin vdd 0 sc_driver
xdrv1 ph1_1 ph2_1 g1_1 g2_1 g3_1 g4_1 vin vdd 0 sc_driver
* the other groups' units rest with every switch off
xarray vin vdd 0 g1_0 g2_0 g3_0 g4_0 g1_1 g2_1 g3_1 g4_1
+ vin 0 0 0 vin 0 0 0 vin 0 0 0 vin 0 0 0 sc_array

.save v(clk16_in) v(en0) v(g2_0) v(g3_0) v(g2_1) v(g3_1)
.tran 0.25n {tstop} 0 0.25n

.meas tran cycle param='period'

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata driver_timing.txt v(clk16_in) v(en0) v(g2_0) v(g3_0) v(g2_1) v(g3_1)
quit
.endc
.end
