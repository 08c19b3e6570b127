sar_comp decision bench, auto-zero then ten decisions
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/sar_comp.spice

.temp 27
.options method=gear reltol=1e-4 vntol=1u abstol=1p

* vdd: supply of the corner
.param vdd=1.8
* vsig: bank bottom-plate level held during sampling
.param vsig=0.9
* gbank: top-plate gain of the bank, 2.4 pF against about 0.16 pF of wiring and comparator input
.param gbank=0.937
* dofs: vp - vn left by auto-zero, measured by the first run and removed from every trial
.param dofs=0

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vbsup bsup 0 {vdd}
ibias bsup ibias 5u
vcmsrc vcm0 0 1.0
rcm vcm0 vcm 500

* control lines through the kit buffer, 50 ohm sources, 1 ns edges
vazi azi_in0 0 pwl(0 {vdd} 180n {vdd} 181n 0)
razi azi_in0 azi_in 50
xbazi azi_in 0 0 dvdd dvdd azi sky130_fd_sc_hd__buf_2
vazs azs_in0 0 pwl(0 {vdd} 160n {vdd} 161n 0)
razs azs_in0 azs_in 50
xbazs azs_in 0 0 dvdd dvdd azs sky130_fd_sc_hd__buf_2
vlat lat_in0 0 pulse(0 {vdd} 280n 1n 1n 19n 80n 10)
rlat lat_in0 lat_in 50
xblat lat_in 0 0 dvdd dvdd latch sky130_fd_sc_hd__buf_2
vconv conv 0 pwl(0 0 200n 0 201n 1)

* bank: trials on the bottom plate through a 200 ohm reference path
* The decision sequence alternates in sign: full-scale overdrive, then 0.25 mV and 1 mV inputs.
vbank bank0 0 pwl(
+ 0 {vsig} 220n {vsig}
+ 221n {vsig+(0.5-dofs)/gbank} 300n {vsig+(0.5-dofs)/gbank}
+ 301n {vsig+(-0.25e-3-dofs)/gbank} 380n {vsig+(-0.25e-3-dofs)/gbank}
+ 381n {vsig+(1e-3-dofs)/gbank} 460n {vsig+(1e-3-dofs)/gbank}
+ 461n {vsig+(-0.5-dofs)/gbank} 540n {vsig+(-0.5-dofs)/gbank}
+ 541n {vsig+(0.25e-3-dofs)/gbank} 620n {vsig+(0.25e-3-dofs)/gbank}
+ 621n {vsig+(-1e-3-dofs)/gbank} 700n {vsig+(-1e-3-dofs)/gbank}
+ 701n {vsig+(0.5-dofs)/gbank} 780n {vsig+(0.5-dofs)/gbank}
+ 781n {vsig+(-1e-3-dofs)/gbank} 860n {vsig+(-1e-3-dofs)/gbank}
+ 861n {vsig+(0.25e-3-dofs)/gbank} 940n {vsig+(0.25e-3-dofs)/gbank}
+ 941n {vsig+(-0.25e-3-dofs)/gbank} 1100n {vsig+(-0.25e-3-dofs)/gbank})
rbank bank0 bankb 200
xbank vp bankb sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
cwp vp 0 100f

* reset branch on vn: bottom plate floats during sampling, then goes to vr4
* The bottom plate is driven one cycle before the first trial, so the residual can be measured.
vr4 vr4 0 1.4
sbranch branchb vr4 conv 0 swbranch
.model swbranch sw vt=0.5 vh=0.1 ron=200 roff=1e12
xbranch vn branchb sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
cwn vn 0 100f

* logic input load
cdout dout 0 5f

xcomp vp vn vcm azi azs latch dout ibias avdd 0 sar_comp

.save v(vp) v(vn) v(dout) v(latch) i(vavdd) i(vbsup)

.control
set num_threads=1

* residual vp - vn after auto-zero
tran 0.1n 220n
let vdiff = v(vp) - v(vn)
meas tran dres find vdiff at=219n
let dres_mv = dres*1e3
print dres_mv
alterparam dofs = $&dres
reset

tran 0.05n 1100n
let vdiff = v(vp) - v(vn)
meas tran vsupply find v(latch) at=290n
let half = vsupply/2
meas tran iavdd avg i(vavdd) from=0 to=1100n
meas tran ibsup avg i(vbsup) from=0 to=1100n
let idd_comp_ua = -iavdd*1e6
let ibias_ua = -ibsup*1e6
let itotal_ua = idd_comp_ua + ibias_ua

let passes = 0
let tworst = 0
let k = 0
while k < 10
  let trise = 279e-9 + 80e-9*k
  let tsample = trise + 20.5e-9
  let vin = 0
  meas tran vin find vdiff at=$&trise
  meas tran dlevel find v(dout) at=$&tsample
  meas tran tlatch when v(latch)=$&half rise=1 td=$&trise
  let tdout = 0
  meas tran tdout when v(dout)=$&half cross=1 td=$&tlatch
  let vin_uv = vin*1e6
  let dbit = dlevel gt half
  let want = vin gt 0
  let tdec = (tdout - tlatch)*1e9
  if tdout gt tsample or tdout lt tlatch
    let tdec = 99
  end
  if dbit = want and vin ne 0
    let passes = passes + 1
  end
  if tdec gt tworst
    let tworst = tdec
  end
  echo vin_uv_$&k = $&vin_uv
  echo dout_$&k = $&dbit
  echo t_decide_ns_$&k = $&tdec
  let k = k + 1
end

print idd_comp_ua ibias_ua itotal_ua
let t_decide_ns = tworst
print t_decide_ns
let pass_count = passes
print pass_count
.endc
.end
