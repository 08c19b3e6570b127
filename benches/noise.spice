sar_comp input-referred noise estimate
.include ../cells/sar_comp.spice

.options sparse

* supplies, ideal so that only the comparator's own devices add noise
vavdd avdd 0 {vdd}
vcmsrc vcm 0 1.0
ibias avdd ibias 5u

* inputs at vcm, vdiff is the input source of the noise analysis
vpin vpx 0 1.0
vdiff vp vpx dc 0 ac 1
vnin vn 0 1.0

* control lines, set by the control block for each state
vazi azi 0 0
vazs azs 0 0
vlatch latch 0 0

* The floating storage nodes are held at vcm for the operating point, as auto-zero leaves them,
* so that leakage does not set their bias. 1 Gohm adds no noise above 100 kHz.
rholdp xcomp.i2p vcm 1g
rholdn xcomp.i2n vcm 1g
iprobe 0 xcomp.i2p dc 0 ac 0

* deck temperature, read after the operating point
btemp tsense 0 v = temper

xcomp vp vn vcm azi azs latch dout ibias avdd 0 sar_comp
cdout dout 0 5f

.control
set num_threads=1

* comparing state
op
let tkelvin = v(tsense) + 273.15
let kt = 1.380649e-23*tkelvin
let vsupply = v(avdd)
set kt_value = "$&kt"
set vdd_value = "$&vsupply"
set temp_value = "$&tkelvin"

* gain at 1 MHz, because the storage caps block DC
ac lin 1 1e6 1e6
let gain1 = mag(v(xcomp.o1p) - v(xcomp.o1n))
let gain12 = mag(v(xcomp.o2p) - v(xcomp.o2n))
set gain1_value = "$&gain1"
set gain12_value = "$&gain12"

* storage node capacitance, from a current probe with the clamps open
alter @vdiff[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1e6 1e6
let cstore = imag(1/v(xcomp.i2p))/(2*pi*1e6)
set cstore_value = "$&cstore"
alter @iprobe[acmag] = 0
alter @vdiff[acmag] = 1

* Integrate from 100 kHz, because auto-zero removes slower noise within the 1.1 us row.
noise v(xcomp.o2p, xcomp.o2n) vdiff dec 20 1e5 1e10
let noise_cmp_uv = onoise_total/$gain12_value*1e6
set cmp_value = "$&noise_cmp_uv"

* auto-zero state
alter vazi dc = $vdd_value
alter vazs dc = $vdd_value
noise v(xcomp.o1p, xcomp.o1n) vdiff dec 20 1e5 1e10
let noise_az_uv = onoise_total/$gain1_value*1e6
set az_value = "$&noise_az_uv"

* storage caps, 2kT/C for the pair
let noise_store_uv = sqrt(2*$kt_value/$cstore_value)/$gain1_value*1e6
let c_store_ff = $cstore_value*1e15

* latch
* A .noise of the latch has no meaning, because its pair is off in reset and regenerating in
* evaluation. The estimate is sqrt(2 gamma kT/Cx) over the integration gain of the input pair,
* with Cx = 10 fF at the inner nodes and a gain of 5 (gm/Id near 10 over the 0.5 V that the
* inner nodes move before the cross-coupled pair takes over), referred back through both preamps.
let latch_in = sqrt(2*$kt_value/10e-15)/5
let noise_latch_uv = latch_in/$gain12_value*1e6

* sum
let noise_cmp_uv = $cmp_value
let noise_az_uv = $az_value
let noise_sq = noise_cmp_uv^2 + noise_az_uv^2 + noise_store_uv^2 + noise_latch_uv^2

let noise_uv = sqrt(noise_sq)
let temp_c = $temp_value - 273.15
let gain1 = $gain1_value
let gain12 = $gain12_value
print temp_c gain1 gain12 c_store_ff
print noise_cmp_uv noise_az_uv noise_store_uv noise_latch_uv
print noise_uv
echo noise_uv is an estimate from .noise and kT/C
.endc
.end
