comp_decision: comparator decisions through the serving reset branch after full-scale trials

.options method=gear reltol=1e-4 vntol=1u abstol=1p

.param vsig=0.9       $ bank plate level while the bank samples
.param vrst=1.40      $ reset level on branch a, at vr4, so that rh moves vn by its injection alone
.param tclk=20n
.param tdrv=3n      $ the switch lines' and drivers' share of a decision, before the plate moves
.param tr0=100n       $ cycle 0 of the serving row, after cycles 40 to 44 of the row in which a sampled
.param lsb={1/1024}   $ 0.977 mV at the converter input
.param probe=0.01     $ plate step between the last two latch edges, in the runs without trials
.param trials=0       $ 0 in the two calibration runs, 1 in the trial run
.param gain=1         $ gain from the plate to vp - vn, from the first run
.param corr0=0 corr1=0 corr2=0 corr3=0 corr4=0 corr5=0 corr6=0 corr7=0 corr8=0 corr9=0

* trials in LSB at the converter input, full scale against a quarter LSB of the other sign
.param trial0=512 trial1=-0.25 trial2=1 trial3=-512 trial4=0.25
.param trial5=-1 trial6=512 trial7=-1 trial8=0.25 trial9=-0.25

.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tr0={tr0}
.csparam probe={probe}
.csparam trial0={trial0}
.csparam trial1={trial1}
.csparam trial2={trial2}
.csparam trial3={trial3}
.csparam trial4={trial4}
.csparam trial5={trial5}
.csparam trial6={trial6}
.csparam trial7={trial7}
.csparam trial8={trial8}
.csparam trial9={trial9}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vbias bias_feed 0 {vdd}
ibias bias_feed ibias 5u
rbias bias_feed ibias 10meg

* vr4 tap and vcm
vtap4 tap4 0 1.40
rtap4 tap4 vr4 200
vvcm vcm_feed 0 1.0
rvcm vcm_feed vcm 500

* pga, the signal during S and the next reset level after it
vpga pga 0 pwl(0 {vrst} {tr0} {vrst} {tr0+20n} {vsig} {tr0+11*tclk} {vsig} {tr0+11*tclk+20n} {vrst})
rpga pga vin 2k

* bank plate
* Without trials the plate stays at vsig but for the probe step. From cycle 11 each segment takes
* out the residual vp - vn and the comparator threshold that the calibration runs found at that
* latch edge, so that each trial is taken about the comparator's own threshold. Each trial lasts
* its decision's cycles, four for the coarse ones and three for the fine ones, and moves the plate
* tdrv after the edge, so that the comparator gets no more time than in a conversion.
vplate plate_feed 0 pwl(0 {vsig} {tr0+11*tclk+tdrv} {vsig}
+ {tr0+11*tclk+tdrv+1n} {vsig+trials*trial0*lsb-corr0/gain} {tr0+15*tclk+tdrv} {vsig+trials*trial0*lsb-corr0/gain}
+ {tr0+15*tclk+tdrv+1n} {vsig+trials*trial1*lsb-corr1/gain} {tr0+19*tclk+tdrv} {vsig+trials*trial1*lsb-corr1/gain}
+ {tr0+19*tclk+tdrv+1n} {vsig+trials*trial2*lsb-corr2/gain} {tr0+22*tclk+tdrv} {vsig+trials*trial2*lsb-corr2/gain}
+ {tr0+22*tclk+tdrv+1n} {vsig+trials*trial3*lsb-corr3/gain} {tr0+25*tclk+tdrv} {vsig+trials*trial3*lsb-corr3/gain}
+ {tr0+25*tclk+tdrv+1n} {vsig+trials*trial4*lsb-corr4/gain} {tr0+28*tclk+tdrv} {vsig+trials*trial4*lsb-corr4/gain}
+ {tr0+28*tclk+tdrv+1n} {vsig+trials*trial5*lsb-corr5/gain} {tr0+31*tclk+tdrv} {vsig+trials*trial5*lsb-corr5/gain}
+ {tr0+31*tclk+tdrv+1n} {vsig+trials*trial6*lsb-corr6/gain} {tr0+34*tclk+tdrv} {vsig+trials*trial6*lsb-corr6/gain}
+ {tr0+34*tclk+tdrv+1n} {vsig+trials*trial7*lsb-corr7/gain} {tr0+37*tclk+tdrv} {vsig+trials*trial7*lsb-corr7/gain}
+ {tr0+37*tclk+tdrv+1n} {vsig+trials*trial8*lsb-corr8/gain} {tr0+40*tclk+tdrv} {vsig+trials*trial8*lsb-corr8/gain}
+ {tr0+40*tclk+tdrv+1n} {vsig+trials*trial9*lsb-corr9/gain} {tr0+40.5*tclk} {vsig+trials*trial9*lsb-corr9/gain}
+ {tr0+40.5*tclk+1n} {vsig+trials*trial9*lsb-corr9/gain+(1-trials)*probe} {tr0+41.5*tclk} {vsig+trials*trial9*lsb-corr9/gain+(1-trials)*probe}
+ {tr0+41.5*tclk+1n} {vsig+trials*trial9*lsb-corr9/gain})
rplate plate_feed plate 200

* switch sequence of sar_ctrl, each line through a kit buffer
* The bench starts in cycle 40 of the row before, in which b served and a sampled. azi and azs are
* on from the start so that the operating point is defined, and release at cycles 8 and 9. The latch
* is high from the falling edge in the last cycle of each decision to the rising edge that ends it.
vrza rza_feed 0 pwl(0 {vdd} {tr0-2*tclk} {vdd} {tr0-2*tclk+1n} 0)
vrzab rzab_feed 0 pwl(0 0 {tr0-2*tclk} 0 {tr0-2*tclk+1n} {vdd})
vrsa rsa_feed 0 pwl(0 {vdd} {tr0-tclk} {vdd} {tr0-tclk+1n} 0)
vrsab rsab_feed 0 pwl(0 0 {tr0-tclk} 0 {tr0-tclk+1n} {vdd})
vrcb rcb_feed 0 pwl(0 {vdd} {tr0-2*tclk} {vdd} {tr0-2*tclk+1n} 0)
vrcbb rcbb_feed 0 pwl(0 0 {tr0-2*tclk} 0 {tr0-2*tclk+1n} {vdd})
vrhb rhb_feed 0 pwl(0 {vdd} {tr0-2*tclk} {vdd} {tr0-2*tclk+1n} 0)
vrhbb rhbb_feed 0 pwl(0 0 {tr0-2*tclk} 0 {tr0-2*tclk+1n} {vdd})
vrca rca_feed 0 pwl(0 0 {tr0} 0 {tr0+1n} {vdd} {tr0+43*tclk} {vdd} {tr0+43*tclk+1n} 0)
vrcab rcab_feed 0 pwl(0 {vdd} {tr0} {vdd} {tr0+1n} 0 {tr0+43*tclk} 0 {tr0+43*tclk+1n} {vdd})
vrha rha_feed 0 pwl(0 0 {tr0+11*tclk} 0 {tr0+11*tclk+1n} {vdd} {tr0+43*tclk} {vdd} {tr0+43*tclk+1n} 0)
vrhab rhab_feed 0 pwl(0 {vdd} {tr0+11*tclk} {vdd} {tr0+11*tclk+1n} 0 {tr0+43*tclk} 0 {tr0+43*tclk+1n} {vdd})
vrzb rzb_feed 0 pwl(0 0 {tr0+tclk} 0 {tr0+tclk+1n} {vdd} {tr0+43*tclk} {vdd} {tr0+43*tclk+1n} 0)
vrzbb rzbb_feed 0 pwl(0 {vdd} {tr0+tclk} {vdd} {tr0+tclk+1n} 0 {tr0+43*tclk} 0 {tr0+43*tclk+1n} {vdd})
vrsb rsb_feed 0 pwl(0 0 {tr0+13*tclk} 0 {tr0+13*tclk+1n} {vdd} {tr0+44*tclk} {vdd} {tr0+44*tclk+1n} 0)
vrsbb rsbb_feed 0 pwl(0 {vdd} {tr0+13*tclk} {vdd} {tr0+13*tclk+1n} 0 {tr0+44*tclk} 0 {tr0+44*tclk+1n} {vdd})
vazs azs_feed 0 pwl(0 {vdd} {tr0+8*tclk} {vdd} {tr0+8*tclk+1n} 0)
vazi azi_feed 0 pwl(0 {vdd} {tr0+9*tclk} {vdd} {tr0+9*tclk+1n} 0)
vlatch latch_feed 0 pwl(0 0
+ {tr0+14.5*tclk} 0 {tr0+14.5*tclk+1n} {vdd} {tr0+15*tclk} {vdd} {tr0+15*tclk+1n} 0
+ {tr0+18.5*tclk} 0 {tr0+18.5*tclk+1n} {vdd} {tr0+19*tclk} {vdd} {tr0+19*tclk+1n} 0
+ {tr0+21.5*tclk} 0 {tr0+21.5*tclk+1n} {vdd} {tr0+22*tclk} {vdd} {tr0+22*tclk+1n} 0
+ {tr0+24.5*tclk} 0 {tr0+24.5*tclk+1n} {vdd} {tr0+25*tclk} {vdd} {tr0+25*tclk+1n} 0
+ {tr0+27.5*tclk} 0 {tr0+27.5*tclk+1n} {vdd} {tr0+28*tclk} {vdd} {tr0+28*tclk+1n} 0
+ {tr0+30.5*tclk} 0 {tr0+30.5*tclk+1n} {vdd} {tr0+31*tclk} {vdd} {tr0+31*tclk+1n} 0
+ {tr0+33.5*tclk} 0 {tr0+33.5*tclk+1n} {vdd} {tr0+34*tclk} {vdd} {tr0+34*tclk+1n} 0
+ {tr0+36.5*tclk} 0 {tr0+36.5*tclk+1n} {vdd} {tr0+37*tclk} {vdd} {tr0+37*tclk+1n} 0
+ {tr0+39.5*tclk} 0 {tr0+39.5*tclk+1n} {vdd} {tr0+40*tclk} {vdd} {tr0+40*tclk+1n} 0
+ {tr0+42.5*tclk} 0 {tr0+42.5*tclk+1n} {vdd} {tr0+43*tclk} {vdd} {tr0+43*tclk+1n} 0)
xbrza rza_feed 0 0 dvdd dvdd rza sky130_fd_sc_hd__buf_2
xbrzab rzab_feed 0 0 dvdd dvdd rza_b sky130_fd_sc_hd__buf_2
xbrsa rsa_feed 0 0 dvdd dvdd rsa sky130_fd_sc_hd__buf_2
xbrsab rsab_feed 0 0 dvdd dvdd rsa_b sky130_fd_sc_hd__buf_2
xbrcb rcb_feed 0 0 dvdd dvdd rcb sky130_fd_sc_hd__buf_2
xbrcbb rcbb_feed 0 0 dvdd dvdd rcb_b sky130_fd_sc_hd__buf_2
xbrhb rhb_feed 0 0 dvdd dvdd rhb sky130_fd_sc_hd__buf_2
xbrhbb rhbb_feed 0 0 dvdd dvdd rhb_b sky130_fd_sc_hd__buf_2
xbrca rca_feed 0 0 dvdd dvdd rca sky130_fd_sc_hd__buf_2
xbrcab rcab_feed 0 0 dvdd dvdd rca_b sky130_fd_sc_hd__buf_2
xbrha rha_feed 0 0 dvdd dvdd rha sky130_fd_sc_hd__buf_2
xbrhab rhab_feed 0 0 dvdd dvdd rha_b sky130_fd_sc_hd__buf_2
xbrzb rzb_feed 0 0 dvdd dvdd rzb sky130_fd_sc_hd__buf_2
xbrzbb rzbb_feed 0 0 dvdd dvdd rzb_b sky130_fd_sc_hd__buf_2
xbrsb rsb_feed 0 0 dvdd dvdd rsb sky130_fd_sc_hd__buf_2
xbrsbb rsbb_feed 0 0 dvdd dvdd rsb_b sky130_fd_sc_hd__buf_2
xbazs azs_feed 0 0 dvdd dvdd azs sky130_fd_sc_hd__buf_2
xbazi azi_feed 0 0 dvdd dvdd azi sky130_fd_sc_hd__buf_2
xblatch latch_feed 0 0 dvdd dvdd latch sky130_fd_sc_hd__buf_2

* core with branch a serving, one 2 pF plate standing in for the bank on vp
xcore vp vn vin vr4 vcm azi azs latch dout ibias rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd 0 sar_core
xbank vp plate sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xdoutload dout 0 0 dvdd dvdd dout_load sky130_fd_sc_hd__inv_1

.save v(vp) v(vn) v(dout) v(latch) v(xcore.xcomp.o2p) v(xcore.xcomp.o2n) i(vavdd) i(vbias)

.control
let half = vdd/2
let tstop = tr0 + 45*tclk
let t_before = tr0 + 40.4*tclk
let t_after = tr0 + 41.4*tclk
compose decision_end values 15 19 22 25 28 31 34 37 40 43
let residuals = vector(10)*0
let thresholds = vector(10)*0

* residual vp - vn at each latch edge, and the gain from the plate to vp - vn
tran 0.05n $&tstop
let vdiff = v(vp) - v(vn)
meas tran vp_before find v(vp) at=$&t_before
meas tran vp_after find v(vp) at=$&t_after
meas tran diff_before find vdiff at=$&t_before
meas tran diff_after find vdiff at=$&t_after
let bank_gain = (vp_after - vp_before)/probe
let input_gain = (diff_after - diff_before)/probe
print bank_gain input_gain
alterparam gain = $&input_gain
let k = 0
while k < 10
  let tedge = tr0 + (decision_end[k] - 0.5)*tclk - 1e-9
  meas tran tlatch when v(latch)=$&half rise=1 td=$&tedge
  meas tran residual find vdiff at=$&tlatch
  let residuals[k] = residual
  alterparam corr$&k = $&residual
  let k = k + 1
end
let residual_mv = 1e3*mean(residuals)
let residual_spread_mv = 1e3*(vecmax(residuals) - vecmin(residuals))
print residual_mv residual_spread_mv

* comparator threshold at each latch edge, from pre2's output once the residual is taken out
* The probe is cut to 1 mV, so that pre2 stays linear while it measures the gain to o2.
alterparam probe = 0.001
reset
tran 0.05n $&tstop
let vdiff = v(vp) - v(vn)
let o2diff = v(xcore.xcomp.o2p) - v(xcore.xcomp.o2n)
meas tran near_before find vdiff at=$&t_before
meas tran near_after find vdiff at=$&t_after
meas tran o2_before find o2diff at=$&t_before
meas tran o2_after find o2diff at=$&t_after
let o2_gain = (o2_after - o2_before)/(near_after - near_before)
print o2_gain
let k = 0
while k < 10
  let tedge = tr0 + (decision_end[k] - 0.5)*tclk - 1e-9
  meas tran tlatch when v(latch)=$&half rise=1 td=$&tedge
  meas tran near find vdiff at=$&tlatch
  meas tran o2_near find o2diff at=$&tlatch
  let threshold = near - o2_near/o2_gain
  let thresholds[k] = threshold
  let correction = residuals[k] - threshold
  alterparam corr$&k = $&correction
  let k = k + 1
end
let offset_uv = 1e6*mean(thresholds)
let offset_spread_uv = 1e6*(vecmax(thresholds) - vecmin(thresholds))
print offset_uv offset_spread_uv

* trials
alterparam trials = 1
reset
tran 0.05n $&tstop
let vdiff = v(vp) - v(vn)
let o2diff = v(xcore.xcomp.o2p) - v(xcore.xcomp.o2n)
let passes = 0
let worst_time = 0
let margin = 1e3
let previous = 0
let k = 0
while k < 10
  let trial = trial$&k
  let tedge = tr0 + (decision_end[k] - 0.5)*tclk - 1e-9
  let tsample = tedge + tclk/2 + 0.5e-9
  meas tran tlatch when v(latch)=$&half rise=1 td=$&tedge
  meas tran input find vdiff at=$&tlatch
  meas tran o2 find o2diff at=$&tlatch
  meas tran dlevel find v(dout) at=$&tsample
  let tdout = 0
  meas tran tdout when v(dout)=$&half cross=1 td=$&tlatch
  let want = trial gt 0
  let got = dlevel gt half
  let polarity = 2*want - 1
  let input_uv = 1e6*(input - thresholds[k])
  let o2_mv = 1e3*polarity*o2
  let time_ns = 1e9*(tdout - tlatch)
  if tdout le tlatch | tdout gt tsample
    let time_ns = 99
  end
  if got = want
    let passes = passes + 1
  end
  if time_ns > worst_time
    let worst_time = time_ns
  end

  * quarter-LSB trials right after a full-scale trial of the other sign
  if abs(trial) < 1 & abs(previous) > 100 & trial*previous < 0
    if o2_mv < margin
      let margin = o2_mv
    end
  end
  echo "vin_uv_$&k = $&input_uv"
  echo "o2_mv_$&k = $&o2_mv"
  echo "dout_$&k = $&got"
  echo "t_decide_ns_$&k = $&time_ns"
  let previous = trial
  let k = k + 1
end

* supply over the serving row
meas tran iavdd avg i(vavdd) from=$&tr0 to=$&tstop
meas tran ibsup avg i(vbias) from=$&tr0 to=$&tstop
let idd_comp_ua = -iavdd*1e6
let ibias_ua = -ibsup*1e6
let itotal_ua = idd_comp_ua + ibias_ua
print idd_comp_ua ibias_ua itotal_ua

let margin_mv = margin
let t_decide_ns = worst_time
let pass_count = passes
print margin_mv t_decide_ns pass_count
quit
.endc
.end
