.subckt sar_core vp vn vin vr4 vcm azi azs latch dout ibias rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd avss

xcomp vp vn vcm azi azs latch dout ibias avdd avss sar_comp

* branches mirrored about vn
xbra vn vin vr4 vcm rsa rsa_b rha rha_b rza rza_b rca rca_b avdd avss sar_rstbr
xbrb vn vin vr4 vcm rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd avss sar_rstbr

cwvn vn avss 20f    $ estimated wire load, vn from both branch switches to the comparator
.ends
