daubranch-sar branch difference, the same reset level through branch A and branch B

.include ../cells/sar_core.spice
.include ../cells/sar_comp.spice
.include ../cells/sar_rstbr.spice

.option reltol=1e-4 method=gear

.param vrst=1.385     $ one reset level, 15 mV under vr4 so the branch gain shows
.param vsig=0.90      $ signal during S, couples into the floating bottom plate
.param tclk=20n
.param trow=0.9u      $ 45 cycles a row
.param tr0=200n       $ cycle 0 of the first row, which serves A while B samples
.param tvn=270n       $ cycle 13.5, after rh settles and before the first latch at 14.5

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

* pga, at the reset level but for the signal during S
vpga pga 0 pulse({vrst} {vsig} {tr0} 20n 20n {11*tclk-20n} {trow})
rpga pga vin 2k

* switch sequence of sar_ctrl, rows 0 to 2, each line through a kit buffer
* A serves rows 0 and 2 and samples in row 1, B the other way round. A complement comes from its
* own buffer, so that both gates of a pair switch one buffer delay after the edge.
vrca rca_feed 0 pulse(0 {vdd} {tr0} 1n 1n {43*tclk-1n} {2*trow})
vrcab rcab_feed 0 pulse({vdd} 0 {tr0} 1n 1n {43*tclk-1n} {2*trow})
vrha rha_feed 0 pulse(0 {vdd} {tr0+11*tclk} 1n 1n {32*tclk-1n} {2*trow})
vrhab rhab_feed 0 pulse({vdd} 0 {tr0+11*tclk} 1n 1n {32*tclk-1n} {2*trow})
vrza rza_feed 0 pulse(0 {vdd} {tr0+trow+tclk} 1n 1n {42*tclk-1n} {2*trow})
vrzab rzab_feed 0 pulse({vdd} 0 {tr0+trow+tclk} 1n 1n {42*tclk-1n} {2*trow})
vrsa rsa_feed 0 pulse(0 {vdd} {tr0+trow+13*tclk} 1n 1n {31*tclk-1n} {2*trow})
vrsab rsab_feed 0 pulse({vdd} 0 {tr0+trow+13*tclk} 1n 1n {31*tclk-1n} {2*trow})
vrcb rcb_feed 0 pulse(0 {vdd} {tr0+trow} 1n 1n {43*tclk-1n} {2*trow})
vrcbb rcbb_feed 0 pulse({vdd} 0 {tr0+trow} 1n 1n {43*tclk-1n} {2*trow})
vrhb rhb_feed 0 pulse(0 {vdd} {tr0+trow+11*tclk} 1n 1n {32*tclk-1n} {2*trow})
vrhbb rhbb_feed 0 pulse({vdd} 0 {tr0+trow+11*tclk} 1n 1n {32*tclk-1n} {2*trow})
vrzb rzb_feed 0 pulse(0 {vdd} {tr0+tclk} 1n 1n {42*tclk-1n} {2*trow})
vrzbb rzbb_feed 0 pulse({vdd} 0 {tr0+tclk} 1n 1n {42*tclk-1n} {2*trow})
vrsb rsb_feed 0 pulse(0 {vdd} {tr0+13*tclk} 1n 1n {31*tclk-1n} {2*trow})
vrsbb rsbb_feed 0 pulse({vdd} 0 {tr0+13*tclk} 1n 1n {31*tclk-1n} {2*trow})
vazi azi_feed 0 pulse(0 {vdd} {tr0} 1n 1n {9*tclk-1n} {trow})
vazs azs_feed 0 pulse(0 {vdd} {tr0} 1n 1n {8*tclk-1n} {trow})
xbrca rca_feed 0 0 dvdd dvdd rca sky130_fd_sc_hd__buf_2
xbrcab rcab_feed 0 0 dvdd dvdd rca_b sky130_fd_sc_hd__buf_2
xbrha rha_feed 0 0 dvdd dvdd rha sky130_fd_sc_hd__buf_2
xbrhab rhab_feed 0 0 dvdd dvdd rha_b sky130_fd_sc_hd__buf_2
xbrza rza_feed 0 0 dvdd dvdd rza sky130_fd_sc_hd__buf_2
xbrzab rzab_feed 0 0 dvdd dvdd rza_b sky130_fd_sc_hd__buf_2
xbrsa rsa_feed 0 0 dvdd dvdd rsa sky130_fd_sc_hd__buf_2
xbrsab rsab_feed 0 0 dvdd dvdd rsa_b sky130_fd_sc_hd__buf_2
xbrcb rcb_feed 0 0 dvdd dvdd rcb sky130_fd_sc_hd__buf_2
xbrcbb rcbb_feed 0 0 dvdd dvdd rcb_b sky130_fd_sc_hd__buf_2
xbrhb rhb_feed 0 0 dvdd dvdd rhb sky130_fd_sc_hd__buf_2
xbrhbb rhbb_feed 0 0 dvdd dvdd rhb_b sky130_fd_sc_hd__buf_2
xbrzb rzb_feed 0 0 dvdd dvdd rzb sky130_fd_sc_hd__buf_2
xbrzbb rzbb_feed 0 0 dvdd dvdd rzb_b sky130_fd_sc_hd__buf_2
xbrsb rsb_feed 0 0 dvdd dvdd rsb sky130_fd_sc_hd__buf_2
xbrsbb rsbb_feed 0 0 dvdd dvdd rsb_b sky130_fd_sc_hd__buf_2
xbazi azi_feed 0 0 dvdd dvdd azi sky130_fd_sc_hd__buf_2
xbazs azs_feed 0 0 dvdd dvdd azs sky130_fd_sc_hd__buf_2
xblatch 0 0 0 dvdd dvdd latch sky130_fd_sc_hd__buf_2

* core, with one 2 pF plate standing in for the bank on vp
xcore vp vn vin vr4 vcm azi azs latch dout ibias rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd 0 sar_core
xbank vp 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
cdout dout 0 5f

* a serves the third row and b the fourth
* The second row is skipped, because its idle branch a served the first row without a sampled reset
* level. Its floating bottom plate then steps by about 0.5 V when rs closes, and the coupling onto
* vn would show as a branch difference.
.meas tran vn_a find v(vn) at={tr0+2*trow+tvn}
.meas tran vn_b find v(vn) at={tr0+3*trow+tvn}
.meas tran diff_mv param='1000*(vn_a-vn_b)'

.save v(vn)
.tran 2n {tr0+3*trow+tvn+20n}
.end
