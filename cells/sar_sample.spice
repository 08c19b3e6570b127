.subckt sar_sample vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b
+ rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd avss

* msb gates
xn7 vin sg b7 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=10.32 ps=10.32      $ four 1 um columns, 128 units, whole bank 1.7 kohm at most, ss_cold
xp7 vin sg_b b7 avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=10.32 ps=10.32     $ lvt pfet carries 0.9 to 1.42 V where the nfet fades
xn6 vin sg b6 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16        $ two 1 um columns, half of b7, same RC
xp6 vin sg_b b6 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=5.16 ps=5.16       $ as its nfet
xn5 vin sg b5 avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same RC as b7
xp5 vin sg_b b5 avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as its nfet
xn4 vin sg b4 avss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ same RC as b7
xp4 vin sg_b b4 avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ as its nfet

* small bits and dummy
xn3 vin sg b3 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum width, faster than b7
xp3 vin sg_b b3 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum width
xn2 vin sg b2 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum width
xp2 vin sg_b b2 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum width
xn1 vin sg b1 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum width
xp1 vin sg_b b1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum width
xn0 vin sg b0 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum width
xp0 vin sg_b b0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum width
xnd vin sg bd avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ matches b0
xpd vin sg_b bd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ matches b0
.ends
