S2/S3 device sweep: sg13_lv_nmos at ss, 0 C, Vgs 0.58 V, Vsb 0.5 V, W for 1.8 kOhm and gate charge against L

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 0
.options method=gear reltol=1e-4

* trial geometry, rewritten by the loop below
.param lch=1u wch=2u
.param fingers={max(1, ceil(wch/5u))}

* source at vdd, gate stepped from the source to 0.58 V above it
vs s 0 0.50
vd d 0 0.51
vb b 0 0
vg g 0 pwl(0 0.50 1n 0.50 2n 1.08)

* driver's view, the gate swung from vss to Vin on a twin device
vs2 s2 0 0.50
vd2 d2 0 0.51
vg2 g2 0 pwl(0 0 1n 0 2n 1.08)

* diffusion of an 0.29 um contacted strip on each side of every finger
xm d g s b sg13_lv_nmos w={wch} l={lch} ng={fingers}
+ ad={0.29u*wch} as={0.29u*wch} pd={2*wch+2*fingers*0.29u} ps={2*wch+2*fingers*0.29u}
xm2 d2 g2 s2 b sg13_lv_nmos w={wch} l={lch} ng={fingers}
+ ad={0.29u*wch} as={0.29u*wch} pd={2*wch+2*fingers*0.29u} ps={2*wch+2*fingers*0.29u}

.control
set wr_singlescale
set wr_vecnames

* result table in a plot of its own
setplot new
set table = $curplot
let length_um = vector(13)
let width_um = vector(13)
let fingers = vector(13)
let ron_ohm = vector(13)
let qg_fc = vector(13)
let cgg_ff = vector(13)
let qswing_fc = vector(13)

set row = 0
foreach len 0.13u 0.18u 0.25u 0.35u 0.5u 0.7u 1u 1.5u 2u 3u 5u 7u 10u
  alterparam lch = $len
  set wtrial = 2e-6

  * Ron is nearly 1/W, so a few rescaling passes converge
  repeat 5
    alterparam wch = $wtrial
    reset
    tran 10p 12n
    meas tran idrain find i(vd) at=12n
    let wnext = $wtrial * (0.01 / abs(idrain)) / 1800
    set wtrial = "$&wnext"
    destroy $curplot
  end

  alterparam wch = $wtrial
  reset
  tran 10p 12n
  meas tran idrain find i(vd) at=12n
  meas tran qgate integ i(vg) from=0.5n to=12n
  meas tran qswing integ i(vg2) from=0.5n to=12n
  let ron = 0.01 / abs(idrain)
  let qg = abs(qgate)
  let qsw = abs(qswing)
  set r_ron = "$&ron"
  set r_qg = "$&qg"
  set r_qsw = "$&qsw"
  destroy $curplot

  setplot $table
  let idx = $row
  let length_um[idx] = $len * 1e6
  let width_um[idx] = $wtrial * 1e6
  let fingers[idx] = max(1, ceil($wtrial / 5e-6))
  let ron_ohm[idx] = $r_ron
  let qg_fc[idx] = $r_qg * 1e15
  let cgg_ff[idx] = $r_qg * 1e15 / 0.58
  let qswing_fc[idx] = $r_qsw * 1e15
  let nextrow = idx + 1
  set row = "$&nextrow"
end

setplot $table
wrdata device_sweep.dat length_um width_um fingers ron_ohm qg_fc cgg_ff qswing_fc
quit
.endc
.end
