daubranch-sar input-referred noise estimate, from .noise and kT/C

.include ../cells/sar_core.spice
.include ../cells/sar_comp.spice
.include ../cells/sar_rstbr.spice
.include ../cells/sar_drv.spice
.include ../cells/sar_sample.spice
.include ../cells/sar_cdac.spice

.options sparse

* supplies and bench sources
vavdd avdd 0 {vdd}
vbias bias_feed 0 {vdd}
ibias bias_feed ibias 5u
rbias bias_feed ibias 10meg
vtap0 tap0 0 0.40
rtap0 tap0 vr0 200
vtap1 tap1 0 0.65
rtap1 tap1 vr1 200
vtap2 tap2 0 dc 0.90 ac 0
rtap2 tap2 vr2 200
vtap3 tap3 0 1.15
rtap3 tap3 vr3 200
vtap4 tap4 0 dc 1.40 ac 0
rtap4 tap4 vr4 200
vvcm vcm_feed 0 1.0
rvcm vcm_feed vcm 500
vpga pga 0 dc 0.90 ac 0
rpga pga vin 2k

* logic lines, set for each state by the control block
vsamp samp 0 0
vconv conv 0 0
vdl7 dl7 0 0
vdl6 dl6 0 0
vdl5 dl5 0 0
vdl4 dl4 0 0
vdl3 dl3 0 0
vdl2 dl2 0 0
vdl1 dl1 0 0
vdl0 dl0 0 0
vth3 th3 0 0
vth2 th2 0 0
vth1 th1 0 {vdd}
vth0 th0 0 0
vtl3 tl3 0 0
vtl2 tl2 0 0
vtl1 tl1 0 {vdd}
vtl0 tl0 0 0
vrs_a rs_a 0 0
vrh_a rh_a 0 0
vrz_a rz_a 0 0
vrc_a rc_a 0 0
vrs_b rs_b 0 0
vrh_b rh_b 0 0
vrz_b rz_b 0 0
vrc_b rc_b 0 0
vazi azi 0 0
vazs azs 0 0
vlatch latch 0 0

* Floating nodes are held near vcm for the operating point only. 1 Gohm adds no noise above 100 kHz.
rholdp vp vcm 1g
rholdn vn vcm 1g
rholds xcore.xcomp.i2p vcm 1g
rholdt xcore.xcomp.i2n vcm 1g
rholdu xcore.xbrb.top vcm 1g
rholdw xcore.xbrb.bot vin 1g
rholdx xcore.xbra.bot vr4 1g

* current probes for the capacitance of each sampled node
iprobe_vp 0 vp dc 0 ac 0
iprobe_vn 0 vn dc 0 ac 0
iprobe_top 0 xcore.xbrb.top dc 0 ac 0
iprobe_bot 0 xcore.xbrb.bot dc 0 ac 0
iprobe_store 0 xcore.xcomp.i2p dc 0 ac 0
iprobe_storen 0 xcore.xcomp.i2n dc 0 ac 0

* deck temperature
btemp tsense 0 v = temper

* column blocks, placed here rather than through sar_column so that probes inside the drawn core resolve
xdrv vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b sg sg_b
+ rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd 0 sar_drv
xsample vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd 0 sar_sample
xbank vp b7 b6 b5 b4 b3 b2 b1 b0 bd vin rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd 0 sar_cdac
xcore vp vn vin vr4 vcm azi azs latch dout ibias rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd 0 sar_core
cwvp vp 0 5f    $ estimated wire load, vp from the bank to the core port, as in sar_column

.control
set num_threads=1

op
let vsupply = v(avdd)
set vdd_value = "$&vsupply"
let kt = 1.380649e-23*(v(tsense) + 273.15)
set kt_value = "$&kt"

* comparing state, first coarse trial with branch a serving and the plates on vr2
alter vconv dc = $vdd_value
alter vrc_a dc = $vdd_value
alter vrh_a dc = $vdd_value
op

* bank and branch gains, and the comparator's, at 1 MHz where the storage caps pass
alter @vtap2[acmag] = 1
ac lin 1 1e6 1e6
let k = mag(v(vp))
let a12 = mag(v(xcore.xcomp.o2p) - v(xcore.xcomp.o2n))/k
let a1 = mag(v(xcore.xcomp.o1p) - v(xcore.xcomp.o1n))/k
set k_value = "$&k"
set a1_value = "$&a1"
set a12_value = "$&a12"
alter @vtap2[acmag] = 0
alter @vtap4[acmag] = 1
ac lin 1 1e6 1e6
let kr = mag(v(vn))
set kr_value = "$&kr"
alter @vtap4[acmag] = 0

* vn once rh drives the plate
alter @iprobe_vn[acmag] = 1
ac lin 1 1e6 1e6
let cvn_conv = imag(1/v(vn))/(2*pi*1e6)
set cvn_conv_value = "$&cvn_conv"
alter @iprobe_vn[acmag] = 0

* comparator, bank and branch in the comparing state; auto-zero removes noise below 100 kHz
alter @vtap2[acmag] = 1
noise v(xcore.xcomp.o2p, xcore.xcomp.o2n) vtap2 dec 20 1e5 1e10
let noise_cmp_uv = onoise_total/($k_value*$a12_value)*1e6
set cmp_value = "$&noise_cmp_uv"
alter @vtap2[acmag] = 0

* auto-zero state, bank tracking vin, branch a on vn with its plate floating
alter vconv dc = 0
alter vrh_a dc = 0
alter vsamp dc = $vdd_value
alter vazi dc = $vdd_value
alter vazs dc = $vdd_value
op
alter @vpga[acmag] = 1
noise v(xcore.xcomp.o1p, xcore.xcomp.o1n) vpga dec 20 1e5 1e10
let noise_az_uv = onoise_total/($k_value*$a1_value)*1e6
set az_value = "$&noise_az_uv"
alter @vpga[acmag] = 0

* storage caps when azs opens
alter vazs dc = 0
op
alter @iprobe_store[acmag] = 1
ac lin 1 1e6 1e6
let cstore = imag(1/v(xcore.xcomp.i2p))/(2*pi*1e6)
set cstore_value = "$&cstore"
alter @iprobe_store[acmag] = 0
alter @iprobe_storen[acmag] = 1
ac lin 1 1e6 1e6
let cstoren = imag(1/v(xcore.xcomp.i2n))/(2*pi*1e6)
set cstoren_value = "$&cstoren"
alter @iprobe_storen[acmag] = 0

* vp and vn when azi opens, plates on vin and floating
alter vazi dc = 0
op
alter @iprobe_vp[acmag] = 1
ac lin 1 1e6 1e6
let cvp = imag(1/v(vp))/(2*pi*1e6)
set cvp_value = "$&cvp"
alter @iprobe_vp[acmag] = 0
alter @iprobe_vn[acmag] = 1
ac lin 1 1e6 1e6
let cvn = imag(1/v(vn))/(2*pi*1e6)
set cvn_value = "$&cvn"
alter @iprobe_vn[acmag] = 0

* idle branch b, top plate when rz opens with rs on, bottom plate when rs opens, the pga at its reset level
alter vsamp dc = 0
alter vpga dc = 1.385
alter vrs_b dc = $vdd_value
op
alter @iprobe_top[acmag] = 1
ac lin 1 1e6 1e6
let ctop = imag(1/v(xcore.xbrb.top))/(2*pi*1e6)
set ctop_value = "$&ctop"
alter @iprobe_top[acmag] = 0
alter vrs_b dc = 0
op
alter @iprobe_bot[acmag] = 1
ac lin 1 1e6 1e6
let cbot = imag(1/v(xcore.xbrb.bot))/(2*pi*1e6)
set cbot_value = "$&cbot"
alter @iprobe_bot[acmag] = 0

* terms in uV at the converter input, so every term at vp is divided by the bank gain k
* A .noise of the latch means nothing, because its pair is off in reset and regenerating in
* evaluation. sqrt(2 kT/Cx) on 10 fF inner nodes over an integration gain of 5 stands in.
* vn's and the bottom plate's charges are sampled on small nodes but read on vn once rh drives the plate
let noise_cmp_uv = $cmp_value
let noise_az_uv = $az_value
let noise_store_uv = sqrt($kt_value/$cstore_value + $kt_value/$cstoren_value)/($k_value*$a1_value)*1e6
let noise_latch_uv = sqrt(2*$kt_value/10e-15)/5/($k_value*$a12_value)*1e6
let noise_bank_uv = sqrt($kt_value/$cvp_value)/$k_value*1e6
let noise_branch_uv = sqrt($kt_value/$ctop_value)*1e6
let noise_vn_uv = sqrt($kt_value*$cvn_value)/$cvn_conv_value/$kr_value*1e6
let noise_bottom_uv = sqrt($kt_value*$cbot_value)/$cvn_conv_value/$kr_value*1e6
let noise_uv = sqrt(noise_cmp_uv^2 + noise_az_uv^2 + noise_store_uv^2 + noise_latch_uv^2 + noise_bank_uv^2 + noise_branch_uv^2 + noise_vn_uv^2 + noise_bottom_uv^2)

let bank_gain = $k_value
let branch_gain = $kr_value
let pre1_gain = $a1_value
let pre12_gain = $a12_value
let c_vp_ff = $cvp_value*1e15
let c_vn_sample_ff = $cvn_value*1e15
let c_vn_convert_ff = $cvn_conv_value*1e15
let c_top_ff = $ctop_value*1e15
let c_bottom_ff = $cbot_value*1e15
let c_store_ff = $cstore_value*1e15
let c_storen_ff = $cstoren_value*1e15
let gain_mismatch_pct = 100*(branch_gain/bank_gain - 1)
print bank_gain branch_gain gain_mismatch_pct pre1_gain pre12_gain
print c_vp_ff c_vn_sample_ff c_vn_convert_ff c_top_ff c_bottom_ff c_store_ff c_storen_ff
print noise_cmp_uv noise_az_uv noise_store_uv noise_latch_uv
print noise_bank_uv noise_branch_uv noise_vn_uv noise_bottom_uv
print noise_uv
echo noise_uv is an estimate from .noise in the comparing and auto-zero states plus kT/C, not a transient noise run
.endc
.end
