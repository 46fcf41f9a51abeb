Replica ring frequency against vdd at the three sign-off corners

* Run from this folder: PDK=ihp-sg13g2 ngspice -b replica_freq.sp
* A .lib section cannot follow a parameter, so each point is written out from the
* template after .end (lines starting with "*@") and loaded with source.

.control
shell rm -f replica_freq.txt
echo corner vdd_v freq_mhz > replica_freq.txt

foreach index 3 1 2
  if $index = 1
    set corner = typ
    set mos = mos_tt
    set res = res_typ
    set cap = cap_typ
    set celsius = 27
    set stop = 2u
  end
  if $index = 2
    set corner = slow_cold
    set mos = mos_ss
    set res = res_wcs
    set cap = cap_bcs
    set celsius = 0
    set stop = 40u
  end
  if $index = 3
    set corner = fast_hot
    set mos = mos_ff
    set res = res_bcs
    set cap = cap_wcs
    set celsius = 85
    set stop = 0.6u
  end

  foreach supply 0.40 0.42 0.45 0.48 0.50
    shell grep ^.@ replica_freq.sp | cut -c4- | sed -e s/MOSLIB/$mos/ -e s/RESLIB/$res/ -e s/CAPLIB/$cap/ -e s/TEMPERATURE/$celsius/ -e s/SUPPLY/$supply/ | tee replica_freq_point.cir > /dev/null
    source replica_freq_point.cir

    * the stop time covers start-up and 8 periods at 0.40 V of the corner
    tran 0.1n $stop
    let half = $supply / 2
    meas tran tstart when v(tile_clk)=half rise=3
    meas tran tend when v(tile_clk)=half rise=8
    let freq = 5 / (tend - tstart) / 1e6
    echo $corner $supply $&freq >> replica_freq.txt
    remcirc
    destroy all
  end
end
shell rm -f replica_freq_point.cir
shell cat replica_freq.txt
.endc
.end

*@ replica frequency point
*@ .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib MOSLIB
*@ .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib RESLIB
*@ .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib CAPLIB
*@ .include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
*@ .include ../spice/replica.sp
*@ .temp TEMPERATURE
*@ .options method=gear reltol=1e-4
*@ vsupply source 0 pwl(0 0 20n SUPPLY)
*@ rsupply source vtile 1
*@ xrep tile_clk vtile 0 replica
*@ * prescaler clock pin and tile clock tree input
*@ cload tile_clk 0 20f
*@ .save v(tile_clk)
*@ .end
