bank: bit weights and pass-line coupling of sar_cdac from ac runs

.csparam fac=10e6     $ well above the top plate's bias pole

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0

* bottom plates on the mid tap
vb7 b7 0 dc 0.9 ac 0
vb6 b6 0 dc 0.9 ac 0
vb5 b5 0 dc 0.9 ac 0
vb4 b4 0 dc 0.9 ac 0
vb3 b3 0 dc 0.9 ac 0
vb2 b2 0 dc 0.9 ac 0
vb1 b1 0 dc 0.9 ac 0
vb0 b0 0 dc 0.9 ac 0
vbd bd 0 dc 0.9 ac 0

* lines that pass the bank, each at a rail or mid-range
vvin vin 0 dc 1.0 ac 0
vrsa rsa 0 dc 0 ac 0
vrsab rsa_b 0 dc {vdd} ac 0
vrha rha 0 dc 0 ac 0
vrhab rha_b 0 dc {vdd} ac 0
vrza rza 0 dc 0 ac 0
vrzab rza_b 0 dc {vdd} ac 0
vrca rca 0 dc 0 ac 0
vrcab rca_b 0 dc {vdd} ac 0
vrsb rsb 0 dc 0 ac 0
vrsbb rsb_b 0 dc {vdd} ac 0
vrhb rhb 0 dc 0 ac 0
vrhbb rhb_b 0 dc {vdd} ac 0
vrzb rzb 0 dc 0 ac 0
vrzbb rzb_b 0 dc {vdd} ac 0
vrcb rcb 0 dc 0 ac 0
vrcbb rcb_b 0 dc {vdd} ac 0
vazi azi 0 dc 0 ac 0
vazs azs 0 dc 0 ac 0
vlatch latch 0 dc 0 ac 0
vdout dout 0 dc 0 ac 0

* top plate biased at vcm through a resistor that opens far below fac
vcm cm 0 1.0
rtop cm top 1g
iprobe 0 top dc 0 ac 0

xbank top b7 b6 b5 b4 b3 b2 b1 b0 bd vin rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b
+ rzb rzb_b rcb rcb_b azi azs latch dout avdd avss sar_cdac

.save v(top)

.control
set num_threads=1
op

* whole capacitance on the top plate
alter @iprobe[acmag] = 1
ac lin 1 $&fac $&fac
let c_top = imag(1/v(top))/(2*pi*fac)
set c_top_value = "$&c_top"
alter @iprobe[acmag] = 0

* each plate's share of the top plate, one plate moved at a time
* each ac run makes a new plot, so the shares are kept in a list variable
set shares = ( )
foreach bit 7 6 5 4 3 2 1 0 d
  alter @vb{$bit}[acmag] = 1
  ac lin 1 $&fac $&fac
  let w = mag(v(top))
  set shares = ( $shares "$&w" )
  alter @vb{$bit}[acmag] = 0
end
let total = 0
foreach w $shares
  let total = total + $w
end
let unit = total/256
let worst = 0
let index = 1
let weight = 128
foreach bit 7 6 5 4 3 2 1 0 d
  let err = $shares[$&index]/unit - weight
  echo "weight_b{$bit}_err_lsb = $&err"
  let worst = max(worst, abs(err))
  let index = index + 1
  let weight = max(weight/2, 1)
end
echo "weight_err_lsb = $&worst"
set total_value = "$&total"
let bank_share = $total_value
let c_top_ff = $c_top_value*1e15
print c_top_ff bank_share

* full-swing lines and vin onto the top plate
set worst_value = 0
foreach line vin rsa rsab rha rhab rza rzab rca rcab rsb rsbb rhb rhbb rzb rzbb rcb rcbb azi azs latch dout
  alter @v{$line}[acmag] = 1
  ac lin 1 $&fac $&fac
  let c = mag(v(top))*$c_top_value*1e15
  echo "coupling_{$line}_ff = $&c"
  let worst = max($worst_value, c)
  set worst_value = "$&worst"
  alter @v{$line}[acmag] = 0
end
echo "coupling_ff = $worst_value"
quit
.endc

.end
