drv: reference drivers moving the msb plate between the middle taps

.param tconv=120n     $ every plate to VrH
.param tdl=200n       $ msb trial kept, b7 to VrL
.param tsettle=15n    $ driver 3 ns and dac 12 ns of the fine decision
.param tnext=58n      $ 2 ns before the next decision's edge
.csparam tdl={tdl}
.csparam tsettle={tsettle}
.csparam tnext={tnext}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0

* reference taps behind the ladder's impedance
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

* pga at mid-scale for the sampled plates
vpga pga 0 0.90
rpga pga vin 2k

* top plate biased at vcm through a resistor, floating over the trial
vvcm cm 0 1.0
rtop cm top 1g
cin top avss 30f     $ comparator input

* logic sources through 50 ohm into kit buffers, tap pair vr3 and vr2
vsamp samp_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vconv conv_s 0 pwl(0 0 {tconv} 0 {tconv+1n} {vdd})
vdl7 dl7_s 0 pwl(0 0 {tdl} 0 {tdl+1n} {vdd})
vhigh high_s 0 {vdd}
vlow low_s 0 0
rsamp samp_s samp_r 50
rconv conv_s conv_r 50
rdl7 dl7_s dl7_r 50
rhigh high_s high_r 50
rlow low_s low_r 50
xbsamp samp_r avss avss dvdd dvdd samp sky130_fd_sc_hd__buf_2
xbconv conv_r avss avss dvdd dvdd conv sky130_fd_sc_hd__buf_2
xbdl7 dl7_r avss avss dvdd dvdd dl7 sky130_fd_sc_hd__buf_2
xbhigh high_r avss avss dvdd dvdd high sky130_fd_sc_hd__buf_2
xblow low_r avss avss dvdd dvdd low sky130_fd_sc_hd__buf_2

xdrv vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv dl7 low low low low low low low
+ low high low low low high low low rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b sg sg_b
+ rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b low low low low avdd avss sar_drv
xsample vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b
+ rhb rhb_b rzb rzb_b rcb rcb_b low low low low avdd avss sar_sample
xbank top b7 b6 b5 b4 b3 b2 b1 b0 bd vin rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b
+ rhb rhb_b rzb rzb_b rcb rcb_b low low low low avdd avss sar_cdac

* branch switch inputs held low
vrsa rs_a 0 0
vrha rh_a 0 0
vrza rz_a 0 0
vrca rc_a 0 0
vrsb rs_b 0 0
vrhb rh_b 0 0
vrzb rz_b 0 0
vrcb rc_b 0 0

.tran 0.1n {tdl+tnext+2n}
.save v(top) v(b7) v(b6) v(vr3) v(vr2)

.control
set num_threads=1
run

* top plate before the trial, early in it and at its end
let t_before = tdl - 2n
let t_early = tdl + tsettle
let t_end = tdl + tnext
let v_before = -1
let v_early = -1
let v_end = -1
meas tran v_before find v(top) at=$&t_before
meas tran v_early find v(top) at=$&t_early
meas tran v_end find v(top) at=$&t_end
if v_before < 0 | v_early < 0 | v_end < 0
  echo "missing top plate measure"
end

* half the bank moved by one tap step, so one lsb at the top is that step over 128
let lsb_top = abs(v_end - v_before)/128
let settle_err = abs(v_early - v_end)/lsb_top
let msb_step_mv = (v_end - v_before)*1e3
echo "msb_step_mv = $&msb_step_mv"
echo "settle_err_lsb = $&settle_err"

* time for the top plate to come within 1/4 lsb of its end value, from the dl7 edge
* A top plate that crosses the band last before the edge, or never, has not moved with the trial,
* and reads the whole trial.
let upper = v_end + lsb_top/4
let lower = v_end - lsb_top/4
let t_upper = 0
let t_lower = 0
meas tran t_upper when v(top)=$&upper cross=last
meas tran t_lower when v(top)=$&lower cross=last
let settle = (max(t_upper, t_lower) - tdl)*1e9
if (t_upper = 0 & t_lower = 0) | settle < 0
  echo "no crossing of the band on the top plate after the dl7 edge"
  let settle = tnext*1e9
end
echo "settle_ns = $&settle"
quit
.endc

.end
