.subckt sar_column vin vr0 vr1 vr2 vr3 vr4 vcm ibias samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs latch dout avdd avss

xdrv vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b sg sg_b
+ rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd avss sar_drv

xsample vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd avss sar_sample
xbank vp b7 b6 b5 b4 b3 b2 b1 b0 bd vin rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd avss sar_cdac

xcore vp vn vin vr4 vcm azi azs latch dout ibias rsa rsa_b rha rha_b rza rza_b rca rca_b
+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd avss sar_core

cwvp vp avss 5f    $ estimated wire load, vp from the bank to the core port, the run inside the core being extracted
.ends
