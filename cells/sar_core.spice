.subckt sar_core vp vn vin vr4 vcm azi azs latch dout ibias rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd avss

xcomp vp vn vcm azi azs latch dout ibias avdd avss sar_comp

* branches mirrored about vn
xbra vn vin vr4 vcm rsa rsa_b rha rha_b rza rza_b rca rca_b avdd avss sar_rstbr
xbrb vn vin vr4 vcm rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd avss sar_rstbr

* rc copies on vp
* vn carries the serving branch's rc switch, on and shorting vn to its top plate, and the idle
* branch's rc switch, off. The same devices are placed on vp so that the bank's gain k tracks the
* branch's gain kr over corners, which keeps the reset level out of the code.
* The off pair only copies capacitance, so its far end is on vp as well. On vcm it leaked vp toward
* vcm while a full-scale trial held vp near 1.46 V at ff, 1.7 V and 85 C.
xmonn vp avdd vp avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ as the serving rc nfet
xmonp vp avss vp avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ as the serving rc pfet
xmoffn vp avss vp avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as the idle rc nfet
xmoffp vp avdd vp avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as the idle rc pfet

.ends
