.subckt sar_ctrl_io clk row rst_n dout samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 th3 th2 th1 th0 tl3
+ tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs latch code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 valid branch dvdd dvss

* input bridges
* one threshold at vdd/2 and 0.1 ns delays, so the logic never sees an unknown level
ain [clk row rst_n] [in_clk in_row in_rst_n] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
xlines in_clk in_row in_rst_n dout samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 th3 th2 th1 th0 tl3
+ tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs latch code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 valid branch dvdd dvss sar_ctrl_lines
.ends

* clk, row and rst_n are digital here, so a bench can drive them from a digital source, which
* leaves the analog time step alone between the clock edges
.subckt sar_ctrl_lines clk row rst_n dout samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 th3 th2 th1 th0 tl3
+ tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs latch code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 valid branch dvdd dvss

* comparator bridge
ain [dout] [in_cmp] cmp_in
.model cmp_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
xdoutload dout dvss dvss dvdd dvdd dout_load sky130_fd_sc_hd__inv_1

* controller
* sar_ctrl_logic is a d_cosim model that the deck defines, because only the deck knows where
* the library was built. Its node order is the bit order of the wrapper's vectors.
alogic [clk row rst_n in_cmp] [ q_samp q_conv q_dl7 q_dl6 q_dl5 q_dl4 q_dl3 q_dl2 q_dl1
+ q_dl0 q_th3 q_th2 q_th1 q_th0 q_tl3 q_tl2 q_tl1 q_tl0 q_rs_a q_rh_a q_rz_a q_rc_a q_rs_b q_rh_b
+ q_rz_b q_rc_b q_azi q_azs q_latch q_code9 q_code8 q_code7 q_code6 q_code5 q_code4 q_code3 q_code2
+ q_code1 q_code0 q_valid q_branch ] sar_ctrl_logic

* control lines
aline [ q_samp q_conv q_dl7 q_dl6 q_dl5 q_dl4 q_dl3 q_dl2 q_dl1 q_dl0 q_th3 q_th2 q_th1 q_th0 q_tl3
+ q_tl2 q_tl1 q_tl0 q_rs_a q_rh_a q_rz_a q_rc_a q_rs_b q_rh_b q_rz_b q_rc_b q_azi q_azs q_latch ]
+ [ pre_samp pre_conv pre_dl7 pre_dl6 pre_dl5 pre_dl4 pre_dl3 pre_dl2 pre_dl1 pre_dl0 pre_th3
+ pre_th2 pre_th1 pre_th0 pre_tl3 pre_tl2 pre_tl1 pre_tl0 pre_rs_a pre_rh_a pre_rz_a pre_rc_a
+ pre_rs_b pre_rh_b pre_rz_b pre_rc_b pre_azi pre_azs pre_latch ] ctrl_out
xbuf_samp pre_samp dvss dvss dvdd dvdd samp sky130_fd_sc_hd__buf_2
xbuf_conv pre_conv dvss dvss dvdd dvdd conv sky130_fd_sc_hd__buf_2
xbuf_dl7 pre_dl7 dvss dvss dvdd dvdd dl7 sky130_fd_sc_hd__buf_2
xbuf_dl6 pre_dl6 dvss dvss dvdd dvdd dl6 sky130_fd_sc_hd__buf_2
xbuf_dl5 pre_dl5 dvss dvss dvdd dvdd dl5 sky130_fd_sc_hd__buf_2
xbuf_dl4 pre_dl4 dvss dvss dvdd dvdd dl4 sky130_fd_sc_hd__buf_2
xbuf_dl3 pre_dl3 dvss dvss dvdd dvdd dl3 sky130_fd_sc_hd__buf_2
xbuf_dl2 pre_dl2 dvss dvss dvdd dvdd dl2 sky130_fd_sc_hd__buf_2
xbuf_dl1 pre_dl1 dvss dvss dvdd dvdd dl1 sky130_fd_sc_hd__buf_2
xbuf_dl0 pre_dl0 dvss dvss dvdd dvdd dl0 sky130_fd_sc_hd__buf_2
xbuf_th3 pre_th3 dvss dvss dvdd dvdd th3 sky130_fd_sc_hd__buf_2
xbuf_th2 pre_th2 dvss dvss dvdd dvdd th2 sky130_fd_sc_hd__buf_2
xbuf_th1 pre_th1 dvss dvss dvdd dvdd th1 sky130_fd_sc_hd__buf_2
xbuf_th0 pre_th0 dvss dvss dvdd dvdd th0 sky130_fd_sc_hd__buf_2
xbuf_tl3 pre_tl3 dvss dvss dvdd dvdd tl3 sky130_fd_sc_hd__buf_2
xbuf_tl2 pre_tl2 dvss dvss dvdd dvdd tl2 sky130_fd_sc_hd__buf_2
xbuf_tl1 pre_tl1 dvss dvss dvdd dvdd tl1 sky130_fd_sc_hd__buf_2
xbuf_tl0 pre_tl0 dvss dvss dvdd dvdd tl0 sky130_fd_sc_hd__buf_2
xbuf_rs_a pre_rs_a dvss dvss dvdd dvdd rs_a sky130_fd_sc_hd__buf_2
xbuf_rh_a pre_rh_a dvss dvss dvdd dvdd rh_a sky130_fd_sc_hd__buf_2
xbuf_rz_a pre_rz_a dvss dvss dvdd dvdd rz_a sky130_fd_sc_hd__buf_2
xbuf_rc_a pre_rc_a dvss dvss dvdd dvdd rc_a sky130_fd_sc_hd__buf_2
xbuf_rs_b pre_rs_b dvss dvss dvdd dvdd rs_b sky130_fd_sc_hd__buf_2
xbuf_rh_b pre_rh_b dvss dvss dvdd dvdd rh_b sky130_fd_sc_hd__buf_2
xbuf_rz_b pre_rz_b dvss dvss dvdd dvdd rz_b sky130_fd_sc_hd__buf_2
xbuf_rc_b pre_rc_b dvss dvss dvdd dvdd rc_b sky130_fd_sc_hd__buf_2
xbuf_azi pre_azi dvss dvss dvdd dvdd azi sky130_fd_sc_hd__buf_2
xbuf_azs pre_azs dvss dvss dvdd dvdd azs sky130_fd_sc_hd__buf_2
xbuf_latch pre_latch dvss dvss dvdd dvdd latch sky130_fd_sc_hd__buf_2

* result lines
aresult [ q_code9 q_code8 q_code7 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0 q_valid
+ q_branch ]
+ [ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid branch ] ctrl_out

* 0.2 ns edges, so the kit buffers set the slopes that the switches see
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.2n t_fall=0.2n
.ends
