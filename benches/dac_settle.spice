dac_settle: bank, sampling gates and reference driver through one conversion

.options method=gear

.param vsig=0.95     $ signal level, where the sampling gates are weakest
.param vrst=1.35     $ reset level of the next pixel, after the signal
.csparam vdd={vdd}
.csparam vsig={vsig}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vgnd avss 0 0

* reference taps and common mode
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
vvcm cm 0 1.0
rvcm cm vcm 500

* pga: reset level, signal from c0, next reset level from c11
vpga pga 0 pwl(0 {vrst} 20n {vrst} 40n {vsig} 240n {vsig} 260n {vrst})
rpga pga vin 2k

* logic sources, cycle k starts at 20 ns + k x 20 ns
vsamp samp_s 0 pwl(0 {vdd} 220n {vdd} 221n 0)
vconv conv_s 0 pwl(0 0 240n 0 241n {vdd} 880n {vdd} 881n 0)
vazi azi_s 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vazib azib_s 0 pwl(0 0 200n 0 201n {vdd})
vth1 th1_s 0 pwl(0 {vdd} 320n {vdd} 321n 0)
vth2 th2_s 0 pwl(0 0 320n 0 321n {vdd})
vtl1 tl1_s 0 pwl(0 {vdd} 320n {vdd} 321n 0)
vtl2 tl2_s 0 pwl(0 0 320n 0 321n {vdd})
vdl7 dl7_s 0 pwl(0 0 400n 0 401n {vdd} 460n {vdd} 461n 0)
vdl6 dl6_s 0 pwl(0 0 460n 0 461n {vdd} 880n {vdd} 881n 0)
vdl5 dl5_s 0 pwl(0 0 520n 0 521n {vdd} 580n {vdd} 581n 0)
vdl4 dl4_s 0 pwl(0 0 580n 0 581n {vdd} 880n {vdd} 881n 0)
vdl3 dl3_s 0 pwl(0 0 640n 0 641n {vdd} 880n {vdd} 881n 0)
vdl2 dl2_s 0 pwl(0 0 700n 0 701n {vdd} 760n {vdd} 761n 0)
vdl1 dl1_s 0 pwl(0 0 760n 0 761n {vdd} 880n {vdd} 881n 0)
vdl0 dl0_s 0 pwl(0 0 820n 0 821n {vdd} 880n {vdd} 881n 0)
vrca rca_s 0 pwl(0 0 20n 0 21n {vdd} 880n {vdd} 881n 0)
vrha rha_s 0 pwl(0 0 240n 0 241n {vdd} 880n {vdd} 881n 0)
vrzb rzb_s 0 pwl(0 0 40n 0 41n {vdd} 880n {vdd} 881n 0)
vrsb rsb_s 0 pwl(0 0 280n 0 281n {vdd} 900n {vdd} 901n 0)
vlow low_s 0 0

* 50 ohm source impedance into every buffer
rsamp samp_s samp_r 50
rconv conv_s conv_r 50
razi azi_s azi_r 50
razib azib_s azib_r 50
rth1 th1_s th1_r 50
rth2 th2_s th2_r 50
rtl1 tl1_s tl1_r 50
rtl2 tl2_s tl2_r 50
rdl7 dl7_s dl7_r 50
rdl6 dl6_s dl6_r 50
rdl5 dl5_s dl5_r 50
rdl4 dl4_s dl4_r 50
rdl3 dl3_s dl3_r 50
rdl2 dl2_s dl2_r 50
rdl1 dl1_s dl1_r 50
rdl0 dl0_s dl0_r 50
rrca rca_s rca_r 50
rrha rha_s rha_r 50
rrzb rzb_s rzb_r 50
rrsb rsb_s rsb_r 50
rlow low_s low_r 50

* logic buffers on dvdd
xbsamp samp_r avss avss dvdd dvdd samp sky130_fd_sc_hd__buf_2
xbconv conv_r avss avss dvdd dvdd conv sky130_fd_sc_hd__buf_2
xbazi azi_r avss avss dvdd dvdd azi sky130_fd_sc_hd__buf_2
xbazib azib_r avss avss dvdd dvdd azi_b sky130_fd_sc_hd__buf_2
xbth3 low_r avss avss dvdd dvdd th3 sky130_fd_sc_hd__buf_2
xbth2 th2_r avss avss dvdd dvdd th2 sky130_fd_sc_hd__buf_2
xbth1 th1_r avss avss dvdd dvdd th1 sky130_fd_sc_hd__buf_2
xbth0 low_r avss avss dvdd dvdd th0 sky130_fd_sc_hd__buf_2
xbtl3 low_r avss avss dvdd dvdd tl3 sky130_fd_sc_hd__buf_2
xbtl2 tl2_r avss avss dvdd dvdd tl2 sky130_fd_sc_hd__buf_2
xbtl1 tl1_r avss avss dvdd dvdd tl1 sky130_fd_sc_hd__buf_2
xbtl0 low_r avss avss dvdd dvdd tl0 sky130_fd_sc_hd__buf_2
xbdl7 dl7_r avss avss dvdd dvdd dl7 sky130_fd_sc_hd__buf_2
xbdl6 dl6_r avss avss dvdd dvdd dl6 sky130_fd_sc_hd__buf_2
xbdl5 dl5_r avss avss dvdd dvdd dl5 sky130_fd_sc_hd__buf_2
xbdl4 dl4_r avss avss dvdd dvdd dl4 sky130_fd_sc_hd__buf_2
xbdl3 dl3_r avss avss dvdd dvdd dl3 sky130_fd_sc_hd__buf_2
xbdl2 dl2_r avss avss dvdd dvdd dl2 sky130_fd_sc_hd__buf_2
xbdl1 dl1_r avss avss dvdd dvdd dl1 sky130_fd_sc_hd__buf_2
xbdl0 dl0_r avss avss dvdd dvdd dl0 sky130_fd_sc_hd__buf_2
xbrsa low_r avss avss dvdd dvdd rs_a sky130_fd_sc_hd__buf_2
xbrha rha_r avss avss dvdd dvdd rh_a sky130_fd_sc_hd__buf_2
xbrza low_r avss avss dvdd dvdd rz_a sky130_fd_sc_hd__buf_2
xbrca rca_r avss avss dvdd dvdd rc_a sky130_fd_sc_hd__buf_2
xbrsb rsb_r avss avss dvdd dvdd rs_b sky130_fd_sc_hd__buf_2
xbrhb low_r avss avss dvdd dvdd rh_b sky130_fd_sc_hd__buf_2
xbrzb rzb_r avss avss dvdd dvdd rz_b sky130_fd_sc_hd__buf_2
xbrcb low_r avss avss dvdd dvdd rc_b sky130_fd_sc_hd__buf_2

* devices under test
xdrv vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b sg sg_b
+ rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi avss avss avss avdd avss sar_drv
xsmp vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi avss avss avss avdd avss sar_sample
xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd vin rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi avss avss avss avdd avss sar_cdac

* comparator input, vcm switch and preamp gate
xazn vcm azi top avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ with the pfet, 570 ohm at tt, 1.5 kohm at ss_cold
xazp vcm azi_b top avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ as the nfet
cin top avss 30f

* reset-branch gate loads
xrsan vin rsa vin avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ as the msb sampling gate
xrsap vin rsa_b vin avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as the msb sampling gate
xrsbn vin rsb vin avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ as the msb sampling gate
xrsbp vin rsb_b vin avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as the msb sampling gate
xrhan vr4 rha vr4 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ as the msb sampling gate
xrhap vr4 rha_b vr4 avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as the msb sampling gate
xrhbn vr4 rhb vr4 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ as the msb sampling gate
xrhbp vr4 rhb_b vr4 avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as the msb sampling gate
crza rza avss 20f
crzab rza_b avss 20f
crca rca avss 20f
crcab rca_b avss 20f
crzb rzb avss 20f
crzbb rzb_b avss 20f
crcb rcb avss 20f
crcbb rcb_b avss 20f

.tran 0.1n 940n

.save v(top) v(b7) v(b0) v(vin) v(sg) v(sg_b) v(rha) v(rha_b) v(rca) v(rca_b) v(rsb) v(rsb_b) v(rzb) v(rzb_b)
.save i(vavdd)
.save v(xdrv.h7) v(xdrv.l7) v(xdrv.h7_b) v(xdrv.l7_b) v(xdrv.h6) v(xdrv.l6) v(xdrv.h6_b) v(xdrv.l6_b)
.save v(xdrv.h5) v(xdrv.l5) v(xdrv.h5_b) v(xdrv.l5_b) v(xdrv.h4) v(xdrv.l4) v(xdrv.h4_b) v(xdrv.l4_b)
.save v(xdrv.h3) v(xdrv.l3) v(xdrv.h3_b) v(xdrv.l3_b) v(xdrv.h2) v(xdrv.l2) v(xdrv.h2_b) v(xdrv.l2_b)
.save v(xdrv.h1) v(xdrv.l1) v(xdrv.h1_b) v(xdrv.l1_b) v(xdrv.h0) v(xdrv.l0) v(xdrv.h0_b) v(xdrv.l0_b)

.control
set num_threads=1
run
let lsb = 1/1024
let half = vdd/2

* sampling error at the top-plate sampling edge (c9)
let vtop_s = -1
let vb7_s = -1
let vb0_s = -1
meas tran vtop_s find v(top) at=200n
meas tran vb7_s find v(b7) at=200n
meas tran vb0_s find v(b0) at=200n
if vtop_s < 0 | vb7_s < 0 | vb0_s < 0
  echo "missing sampling measure"
end
let samp_b7 = ((vb7_s - vtop_s) - (vsig - 1.0))/lsb
let samp_b0 = ((vb0_s - vtop_s) - (vsig - 1.0))/lsb
echo "sample_err_b7_lsb = $&samp_b7"
echo "sample_err_b0_lsb = $&samp_b0"

* gain from the tap change at c15, every plate moves by vr3 - vr2
let vtop_11 = -1
let vtop_15 = -1
meas tran vtop_11 find v(top) at=318n
meas tran vtop_15 find v(top) at=398n
let gain = (vtop_15 - vtop_11)/0.25
echo "top_gain = $&gain"
let lsb_top = gain*lsb

* settling 15 ns after each trial edge, against the value 2 ns before the next edge
* The coarse decisions take four cycles and the fine ones three.
let worst = 0
foreach cycle 11 15 19 22 25 28 31 34 37 40
  let edge = 20n + $cycle*20n
  let span = 3
  if $cycle < 19
    let span = 4
  end
  let t_early = edge + 15n
  let t_late = edge + span*20n - 2n
  let v_early = -1
  let v_late = -1
  meas tran v_early find v(top) at=$&t_early
  meas tran v_late find v(top) at=$&t_late
  if v_early < 0 | v_late < 0
    echo "missing settling measure at c$cycle"
  end
  let err = abs(v_early - v_late)/lsb_top
  echo "settle_c{$cycle}_lsb = $&err"
  if err > worst
    let worst = err
  end
end
echo "settle_worst_lsb = $&worst"

* average analog supply current over one row
let iavdd = 0
meas tran iavdd avg i(vavdd) from=20n to=920n
let iavdd_ua = -iavdd*1e6
echo "avdd_avg_ua = $&iavdd_ua"

* break-before-make
* the figure is the largest gate drive both sides of a bit see at once, and an lvt
* switch on the 0.4 V tap needs about 0.7 V before it conducts
let overlap = 0
foreach bit 7 6 5 4 3 2 1 0
  let hn = v(xdrv.h$bit)
  let ln = v(xdrv.l$bit)
  let hp = vdd - v(xdrv.h{$bit}_b)
  let lp = vdd - v(xdrv.l{$bit}_b)
  let both_n = vecmax((hn + ln - abs(hn - ln))/2)
  let both_p = vecmax((hp + lp - abs(hp - lp))/2)
  if both_n > overlap
    let overlap = both_n
  end
  if both_p > overlap
    let overlap = both_p
  end
end
echo "bbm_overlap_v = $&overlap"

* true and complement edges of each gate pair
let skew = 0
let t_on = -1
let t_off = -1
meas tran t_on when v(sg)=$&half fall=1
meas tran t_off when v(sg_b)=$&half rise=1
if t_on < 0 | t_off < 0
  echo "missing edge on sg"
end
let skew = abs(t_on - t_off)
foreach name rca rha rzb rsb
  foreach edge 1 2
    let t_on = -1
    let t_off = -1
    if $edge = 1
      meas tran t_on when v({$name})=$&half rise=1
      meas tran t_off when v({$name}_b)=$&half fall=1
    else
      meas tran t_on when v({$name})=$&half fall=1
      meas tran t_off when v({$name}_b)=$&half rise=1
    end
    if t_on < 0 | t_off < 0
      echo "missing edge on {$name}"
      let skew = 1
    end
    if abs(t_on - t_off) > skew
      let skew = abs(t_on - t_off)
    end
  end
end
let skew_ns = skew*1e9
echo "pair_skew_ns = $&skew_ns"
quit
.endc

.end
