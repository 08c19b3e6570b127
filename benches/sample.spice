sample: sampling switches into the bank after the pga's step to the signal

.param vrst=1.42      $ highest reset level
.param vsig=0.40      $ signal level, stepped over the range by the row's at
.param tstep=20n
.param tazi=200n      $ azi opens at cycle 9, 180 ns after the step starts
.param tend={tazi+10n}
.csparam vsig={vsig}
.csparam tstep={tstep}
.csparam tazi={tazi}
.csparam tend={tend}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0

* pga behind its source impedance
vpga pga 0 pwl(0 {vrst} {tstep} {vrst} {tstep+20n} {vsig})
rpga pga vin 2k

* reference taps, idle behind the drivers' open gates
vtap0 tap0 0 0.40
vtap1 tap1 0 0.65
vtap2 tap2 0 0.90
vtap3 tap3 0 1.15
vtap4 tap4 0 1.40
rtap0 tap0 vr0 200
rtap1 tap1 vr1 200
rtap2 tap2 vr2 200
rtap3 tap3 vr3 200
rtap4 tap4 vr4 200

* common mode and the comparator's azi switch on the top plate
vvcm cm 0 1.0
rvcm cm vcm 500
xazn vcm avdd top avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ as sar_comp's azi pair
xazp vcm avss top avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ as sar_comp's azi pair
cin top avss 30f     $ comparator input

* logic inputs of the drivers through 50 ohm into kit buffers, samp on and conv off
vhigh high_s 0 {vdd}
vlow low_s 0 0
rhigh high_s high_r 50
rlow low_s low_r 50
xbhigh high_r avss avss dvdd dvdd high sky130_fd_sc_hd__buf_2
xblow low_r avss avss dvdd dvdd low sky130_fd_sc_hd__buf_2

* the drivers make sg and sg_b and load every plate with their open reference gates
xdrv vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd high low low low low low low low low low
+ low high low low low high low low low low low low low low low low sg sg_b
+ rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b low low low low avdd avss sar_drv
xsample vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b
+ rhb rhb_b rzb rzb_b rcb rcb_b low low low low avdd avss sar_sample
xbank top b7 b6 b5 b4 b3 b2 b1 b0 bd vin rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b
+ rhb rhb_b rzb rzb_b rcb rcb_b low low low low avdd avss sar_cdac

.tran 0.1n {tend}
.save v(top) v(vin) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd)

.control
set num_threads=1
run
let lsb = 1/1024
let band = lsb/4
let target = vsig - 1.0

* time for every plate to come within 1/4 lsb of vsig against the top plate, from the step
* A plate that never crosses the band, or ends outside it, has not settled in the run, and
* reads the whole run.
let vtop = -1
meas tran vtop find v(top) at=$&tazi
if vtop < 0
  echo "missing top plate measure"
end
let worst = 0
let worst_err = 0
foreach plate b7 b6 b5 b4 b3 b2 b1 b0 bd
  let across = v({$plate}) - v(top)
  let upper = target + band
  let lower = target - band
  let t_upper = 0
  let t_lower = 0
  meas tran t_upper when across=$&upper cross=last
  meas tran t_lower when across=$&lower cross=last
  let settle = (max(t_upper, t_lower) - tstep)*1e9
  let vplate = -1
  meas tran vplate find v({$plate}) at=$&tazi
  let err = ((vplate - vtop) - target)/lsb
  let final = across[length(across) - 1] - target
  if (t_upper = 0 & t_lower = 0) | abs(final) > band
    echo "{$plate} has not settled in the run"
    let settle = (tend - tstep)*1e9
  end
  echo "settle_{$plate}_ns = $&settle"
  echo "sample_err_{$plate}_lsb = $&err"
  let worst = max(worst, settle)
  let worst_err = max(worst_err, abs(err))
end
echo "sample_settle_ns = $&worst"
echo "sample_err_lsb = $&worst_err"
quit
.endc

.end
