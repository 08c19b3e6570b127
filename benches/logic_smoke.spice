sar_ctrl logic smoke test through d_cosim

.include ctrl_io.spice

* make rtl builds the library
.model sar_ctrl_logic d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=0.2n

.param tclk=20n    $ 50 MHz row clock
.param trow=0.9u   $ 45 cycles a row
.param tfirst=101n $ row is high across the sixth rising edge, well after reset
.param tstart=110n $ first row's cycle 0, where the dout pattern begins
.param tread=890n  $ middle of cycle 44 of a row, after the code is latched at cycle 43

vdvdd dvdd 0 {vdd}

* clock and row start
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrow row_src 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk-1n} {trow})
rrow row_src row 50
vrst rst_src 0 pwl(0 0 45n 0 46n {vdd})
rrst rst_src rst_n 50

* comparator stand-in
* It answers 1, 0, 1, 0 ... 5 ns after each latch rising edge, so every row converts to code 682.
* The latch rises at the falling clock edges of cycles 14, 18, 21, 24 ... 42.
vdout dout_src 0 pwl(0 0 295n 0 295.5n {vdd} 375n {vdd} 375.5n 0 435n 0 435.5n {vdd} 495n {vdd}
+ 495.5n 0 555n 0 555.5n {vdd} 615n {vdd} 615.5n 0 675n 0 675.5n {vdd} 735n {vdd} 735.5n 0
+ 795n 0 795.5n {vdd} 855n {vdd} 855.5n 0 900n 0) td={tstart} r=0
rdout dout_src dout 1k

* estimated wire loads
cclk clk 0 10f
crow row 0 10f
cdout dout 0 5f
csamp samp 0 10f
cconv conv 0 10f
cdl7 dl7 0 10f
cdl6 dl6 0 10f
cdl5 dl5 0 10f
cdl4 dl4 0 10f
cdl3 dl3 0 10f
cdl2 dl2 0 10f
cdl1 dl1 0 10f
cdl0 dl0 0 10f
cth3 th3 0 10f
cth2 th2 0 10f
cth1 th1 0 10f
cth0 th0 0 10f
ctl3 tl3 0 10f
ctl2 tl2 0 10f
ctl1 tl1 0 10f
ctl0 tl0 0 10f
crs_a rs_a 0 10f
crh_a rh_a 0 10f
crz_a rz_a 0 10f
crc_a rc_a 0 10f
crs_b rs_b 0 10f
crh_b rh_b 0 10f
crz_b rz_b 0 10f
crc_b rc_b 0 10f
cazi azi 0 10f
cazs azs 0 10f
clatch latch 0 10f

xio clk row rst_n dout samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 th3 th2 th1 th0 tl3 tl2 tl1 tl0
+ rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs latch
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid branch dvdd 0 sar_ctrl_io

.tran 0.1n 2.9u

* release order and row period
.meas tran azs_fall find time when v(azs)={vdd/2} fall=2
.meas tran azi_fall find time when v(azi)={vdd/2} fall=2
.meas tran samp_fall2 find time when v(samp)={vdd/2} fall=2
.meas tran samp_fall3 find time when v(samp)={vdd/2} fall=3
.meas tran azs_to_azi_ns param='(azi_fall-azs_fall)*1e9'
.meas tran azi_to_samp_ns param='(samp_fall2-azi_fall)*1e9'
.meas tran row_period_us param='(samp_fall3-samp_fall2)*1e6'

* first latch pulse of the second row, from the falling clock edge in cycle 14 to the rising one
.meas tran latch_rise find time when v(latch)={vdd/2} rise=1 td={tstart+trow}
.meas tran latch_fall find time when v(latch)={vdd/2} fall=1 td={tstart+trow}
.meas tran clock_fall find time when v(clk)={vdd/2} fall=1 td={tstart+trow+14*tclk}
.meas tran latch_after_fall_ns param='(latch_rise-clock_fall)*1e9'
.meas tran latch_high_ns param='(latch_fall-latch_rise)*1e9'

* row results
bcode code_value 0 v=u(v(code9)-vdd/2)*512 + u(v(code8)-vdd/2)*256 + u(v(code7)-vdd/2)*128
+ + u(v(code6)-vdd/2)*64 + u(v(code5)-vdd/2)*32 + u(v(code4)-vdd/2)*16 + u(v(code3)-vdd/2)*8
+ + u(v(code2)-vdd/2)*4 + u(v(code1)-vdd/2)*2 + u(v(code0)-vdd/2)
.meas tran code_row2 find v(code_value) at={tstart+trow+tread}
.meas tran code_row3 find v(code_value) at={tstart+2*trow+tread}
.meas tran valid_level1 find v(valid) at={tstart+tread}
.meas tran valid_level2 find v(valid) at={tstart+trow+tread}
.meas tran branch_level2 find v(branch) at={tstart+trow+tread}
.meas tran branch_level3 find v(branch) at={tstart+2*trow+tread}
.meas tran valid_row1 param='valid_level1/vdd'
.meas tran valid_row2 param='valid_level2/vdd'
.meas tran branch_row2 param='branch_level2/vdd'
.meas tran branch_row3 param='branch_level3/vdd'

.save v(clk) v(row) v(dout) v(samp) v(azi) v(azs) v(conv) v(latch) v(valid) v(branch)
.save v(code_value)

.control
set num_threads=1
.endc

.end
