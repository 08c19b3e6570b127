daubranch-sar branch difference, the same reset level through branch A and branch B

.include ../cells/sar_core.spice
.include ../cells/sar_comp.spice
.include ../cells/sar_rstbr.spice
.include ../cells/sar_drv.spice
.include ctrl_io.spice
.model sar_ctrl_logic d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=0.2n

.option reltol=1e-4 method=gear

.param vrst=1.385     $ one reset level, 15 mV under vr4 so the branch gain shows
.param vsig=0.90      $ signal during S, couples into the floating bottom plate
.param tclk=20n
.param trow=1.1u      $ 55 cycles a row
.param tfirst=200n    $ cycle 0 of the first row, which serves A while B samples
.param tvn=270n       $ cycle 13.5, after rh settles and before the first latch

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vbias bias_feed 0 {vdd}
ibias bias_feed ibias 5u
rbias bias_feed ibias 10meg

* ladder taps and vcm
vtap0 tap0 0 0.40
rtap0 tap0 vr0 200
vtap1 tap1 0 0.65
rtap1 tap1 vr1 200
vtap2 tap2 0 0.90
rtap2 tap2 vr2 200
vtap3 tap3 0 1.15
rtap3 tap3 vr3 200
vtap4 tap4 0 1.40
rtap4 tap4 vr4 200
vvcm vcm_feed 0 1.0
rvcm vcm_feed vcm 500

* pga, at the reset level but for the signal during S
vpga pga 0 pulse({vrst} {vsig} {tfirst} 20n 20n {11*tclk-20n} {trow})
rpga pga vin 2k

* clock, row and reset
vclk clk_feed 0 pulse(0 {vdd} 0 1n 1n 9n {tclk})
rclk clk_feed clk 50
vrow row_feed 0 pulse(0 {vdd} {tfirst-tclk/2} 1n 1n {tclk-1n} {trow})
rrow row_feed row 50
vrst rst_feed 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_feed rst_n 50

* logic and drivers
xio clk row rst_n dout samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 th3 th2 th1 th0 tl3 tl2 tl1 tl0
+ rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs latch
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid branch dvdd 0 sar_ctrl_io
xdrv vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b sg sg_b
+ rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd 0 sar_drv

* core, with one 2 pF plate standing in for the bank on vp
xcore vp vn vin vr4 vcm azi azs latch dout ibias rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd 0 sar_core
xbank vp 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* b serves the second row, a the third, both with the level sampled a row before
.meas tran vn_b find v(vn) at={tfirst+trow+tvn}
.meas tran vn_a find v(vn) at={tfirst+2*trow+tvn}
.meas tran served_b find v(branch) at={tfirst+trow+tvn}
.meas tran served_a find v(branch) at={tfirst+2*trow+tvn}
.meas tran diff_mv param='1000*(vn_a-vn_b)'

.save v(vn) v(branch)
.tran 0.1n {tfirst+2*trow+tvn+20n}
.end
