.subckt sar_drv vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b
+ sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd avss

* conversion enable
xcv1n conv_b conv avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 16 nor inputs and the dummy pfet gate
xcv1p conv_b conv avdd avdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58          $ 2.5x the nfet
xcv2n conv_on conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ drives the dummy nfet gate
xcv2p conv_on conv_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ 2.3x the nfet

* dummy plate on the high bus
xdhn vrh conv_on bd avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one unit, same RC as b0
xdhp vrh conv_b bd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ one unit, same RC as b0

* high tap select
xmh3an sh3_b th3 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ pfet gate of a large pass gate
xmh3ap sh3_b th3 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ 2.4x the nfet
xmh3bn sh3 sh3_b avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ nfet gate, smaller than the pfet gate
xmh3bp sh3 sh3_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xmh3n vr4 sh3 vrh avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ little use at 1.4 V, keeps the pair
xmh3p vr4 sh3_b vrh avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=4.55 as=3.3 pd=31.82 ps=21.32           $ carries 1.4 V, 280 ohm at ss_cold
xmh2an sh2_b th2 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ pfet gate of a large pass gate
xmh2ap sh2_b th2 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ 2.4x the nfet
xmh2bn sh2 sh2_b avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ nfet gate, smaller than the pfet gate
xmh2bp sh2 sh2_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xmh2n vr3 sh2 vrh avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ helps from tt up at 1.15 V
xmh2p vr3 sh2_b vrh avdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=6.825 as=4.95 pd=46.82 ps=31.32         $ carries 1.15 V, 290 ohm at ss_cold
xmh1an sh1_b th1 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ pfet gate of a large pass gate
xmh1ap sh1_b th1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ 2.4x the nfet
xmh1bn sh1 sh1_b avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ nfet gate, smaller than the pfet gate
xmh1bp sh1 sh1_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xmh1n vr2 sh1 vrh avss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=7.6 as=7.6 pd=49.9 ps=49.9                $ 0.9 V tap, 230 ohm with the pfet at ss_cold
xmh1p vr2 sh1_b vrh avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=7.6 as=7.6 pd=49.9 ps=49.9              $ as the nfet, lvt for the 0.9 V tap
xmh0an sh0_b th0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, light gate load
xmh0ap sh0_b th0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 2.4x the nfet
xmh0bn sh0 sh0_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, light gate load
xmh0bp sh0 sh0_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 2.4x the nfet
xmh0n vr1 sh0 vrh avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ carries 0.65 V, 220 ohm at ss_cold
xmh0p vr1 sh0_b vrh avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ little use at 0.65 V, keeps the pair

* low tap select
xml3an sl3_b tl3 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ pfet gate of a large pass gate
xml3ap sl3_b tl3 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ 2.4x the nfet
xml3bn sl3 sl3_b avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ nfet gate, smaller than the pfet gate
xml3bp sl3 sl3_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xml3n vr3 sl3 vrl avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ helps from tt up at 1.15 V
xml3p vr3 sl3_b vrl avdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=6.825 as=4.95 pd=46.82 ps=31.32         $ carries 1.15 V, 290 ohm at ss_cold
xml2an sl2_b tl2 avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ pfet gate of a large pass gate
xml2ap sl2_b tl2 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ 2.4x the nfet
xml2bn sl2 sl2_b avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ nfet gate, smaller than the pfet gate
xml2bp sl2 sl2_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xml2n vr2 sl2 vrl avss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=7.6 as=6.6 pd=51.8 ps=43.3                $ 0.9 V tap, 230 ohm with the pfet at ss_cold
xml2p vr2 sl2_b vrl avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=7.6 as=7.6 pd=49.9 ps=49.9              $ as the nfet, lvt for the 0.9 V tap
xml1an sl1_b tl1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, light gate load
xml1ap sl1_b tl1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 2.4x the nfet
xml1bn sl1 sl1_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, light gate load
xml1bp sl1 sl1_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 2.4x the nfet
xml1n vr1 sl1 vrl avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=1.32 pd=17.16 ps=8.66              $ carries 0.65 V, 220 ohm at ss_cold
xml1p vr1 sl1_b vrl avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ little use at 0.65 V, keeps the pair
xml0an sl0_b tl0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, light gate load
xml0ap sl0_b tl0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 2.4x the nfet
xml0bn sl0 sl0_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, light gate load
xml0bp sl0 sl0_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 2.4x the nfet
xml0n vr0 sl0 vrl avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ carries 0.4 V, 260 ohm at ss_cold
xml0p vr0 sl0_b vrl avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ little use at 0.4 V, keeps the pair

* bit 7 reference gates
* each nor also takes the nfet gate of the other side, so one side turns on only
* after the other side's gates have fallen, and both stay off while conv is low
xi7n dl7_b dl7 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum, one nor input
xi7p dl7_b dl7 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2.4x the nfet
xh7na h7_nor dl7 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, parallel pull-down
xh7nb h7_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xh7nc h7_nor l7 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xh7pa h7_p1 dl7 avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ three in series, rise near the fall
xh7pb h7_p2 conv_b h7_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xh7pc h7_nor l7 h7_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xl7na l7_nor dl7_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, parallel pull-down
xl7nb l7_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xl7nc l7_nor h7 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xl7pa l7_p1 dl7_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three in series, rise near the fall
xl7pb l7_p2 conv_b l7_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xl7pc l7_nor h7 l7_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xh7an h7_b h7_nor avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ pfet gate load of the 40 um pass gate
xh7ap h7_b h7_nor avdd avdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58          $ 2.3x the nfet
xh7bn h7 h7_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ nfet gate load, fed back to the nor
xh7bp h7 h7_b avdd avdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58              $ 2.5x the nfet
xl7an l7_b l7_nor avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ pfet gate load of the 40 um pass gate
xl7ap l7_b l7_nor avdd avdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58          $ 2.3x the nfet
xl7bn l7 l7_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ nfet gate load, fed back to the nor
xl7bp l7 l7_b avdd avdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58              $ 2.5x the nfet
x7hn vrh h7 b7 avss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=6.6 as=7.6 pd=43.3 ps=51.8                   $ 230 ohm at 0.9 V, ss_cold, tap to plate 510 ohm at most
x7hp vrh h7_b b7 avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=6.6 as=7.85 pd=42.64 ps=53.14              $ as the nfet, lvt for the 0.9 to 1.15 V taps
x7ln vrl l7 b7 avss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=6.6 as=7.6 pd=43.3 ps=51.8                   $ 230 ohm at 0.9 V, ss_cold, tap to plate 510 ohm at most
x7lp vrl l7_b b7 avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=6.6 as=7.85 pd=42.64 ps=53.14              $ as the nfet, lvt for the 0.9 to 1.15 V taps

* bit 6 reference gates
xi6n dl6_b dl6 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum, one nor input
xi6p dl6_b dl6 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2.4x the nfet
xh6na h6_nor dl6 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, parallel pull-down
xh6nb h6_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xh6nc h6_nor l6 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xh6pa h6_p1 dl6 avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ three in series, rise near the fall
xh6pb h6_p2 conv_b h6_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xh6pc h6_nor l6 h6_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xl6na l6_nor dl6_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, parallel pull-down
xl6nb l6_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xl6nc l6_nor h6 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xl6pa l6_p1 dl6_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three in series, rise near the fall
xl6pb l6_p2 conv_b l6_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xl6pc l6_nor h6 l6_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xh6an h6_b h6_nor avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88       $ pfet gate load of the 20 um pass gate
xh6ap h6_b h6_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ 2.3x the nfet
xh6bn h6 h6_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ nfet gate load, fed back to the nor
xh6bp h6 h6_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.5x the nfet
xl6an l6_b l6_nor avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88       $ pfet gate load of the 20 um pass gate
xl6ap l6_b l6_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ 2.3x the nfet
xl6bn l6 l6_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ nfet gate load, fed back to the nor
xl6bp l6 l6_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.5x the nfet
x6hn vrh h6 b6 avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=3.3 as=3.8 pd=23.3 ps=27.8                   $ scaled with the weight, same RC as b7
x6hp vrh h6_b b6 avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=3.3 as=3.925 pd=22.64 ps=28.14             $ as its nfet
x6ln vrl l6 b6 avss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=3.3 as=3.8 pd=23.3 ps=27.8                   $ scaled with the weight, same RC as b7
x6lp vrl l6_b b6 avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=3.3 as=3.925 pd=22.64 ps=28.14             $ as its nfet

* bit 5 reference gates
xi5n dl5_b dl5 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum, one nor input
xi5p dl5_b dl5 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2.4x the nfet
xh5na h5_nor dl5 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, parallel pull-down
xh5nb h5_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xh5nc h5_nor l5 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xh5pa h5_p1 dl5 avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ three in series, rise near the fall
xh5pb h5_p2 conv_b h5_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xh5pc h5_nor l5 h5_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xl5na l5_nor dl5_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, parallel pull-down
xl5nb l5_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xl5nc l5_nor h5 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xl5pa l5_p1 dl5_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three in series, rise near the fall
xl5pb l5_p2 conv_b l5_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xl5pc l5_nor h5 l5_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xh5an h5_b h5_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xh5ap h5_b h5_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xh5bn h5 h5_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xh5bp h5 h5_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
xl5an l5_b l5_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xl5ap l5_b l5_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xl5bn l5 l5_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xl5bp l5 l5_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
x5hn vrh h5 b5 avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=1.65 as=1.9 pd=13.3 ps=15.8                  $ scaled with the weight, same RC as b7
x5hp vrh h5_b b5 avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.65 as=1.9625 pd=12.64 ps=15.64           $ as its nfet
x5ln vrl l5 b5 avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=1.65 as=1.9 pd=13.3 ps=15.8                  $ scaled with the weight, same RC as b7
x5lp vrl l5_b b5 avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.65 as=1.9625 pd=12.64 ps=15.64           $ as its nfet

* bit 4 reference gates
xi4n dl4_b dl4 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum, one nor input
xi4p dl4_b dl4 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2.4x the nfet
xh4na h4_nor dl4 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, parallel pull-down
xh4nb h4_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xh4nc h4_nor l4 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xh4pa h4_p1 dl4 avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ three in series, rise near the fall
xh4pb h4_p2 conv_b h4_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xh4pc h4_nor l4 h4_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xl4na l4_nor dl4_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, parallel pull-down
xl4nb l4_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xl4nc l4_nor h4 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xl4pa l4_p1 dl4_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three in series, rise near the fall
xl4pb l4_p2 conv_b l4_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xl4pc l4_nor h4 l4_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xh4an h4_b h4_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xh4ap h4_b h4_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xh4bn h4 h4_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xh4bp h4 h4_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
xl4an l4_b l4_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xl4ap l4_b l4_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xl4bn l4 l4_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xl4bp l4 l4_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
x4hn vrh h4 b4 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.95 pd=8.3 ps=9.8                   $ scaled with the weight, same RC as b7
x4hp vrh h4_b b4 avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.825 as=0.9813 pd=7.64 ps=9.39             $ as its nfet
x4ln vrl l4 b4 avss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.95 pd=8.3 ps=9.8                   $ scaled with the weight, same RC as b7
x4lp vrl l4_b b4 avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.825 as=0.9813 pd=7.64 ps=9.39             $ as its nfet

* bit 3 reference gates
xi3n dl3_b dl3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum, one nor input
xi3p dl3_b dl3 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2.4x the nfet
xh3na h3_nor dl3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, parallel pull-down
xh3nb h3_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xh3nc h3_nor l3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xh3pa h3_p1 dl3 avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ three in series, rise near the fall
xh3pb h3_p2 conv_b h3_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xh3pc h3_nor l3 h3_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xl3na l3_nor dl3_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, parallel pull-down
xl3nb l3_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xl3nc l3_nor h3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xl3pa l3_p1 dl3_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three in series, rise near the fall
xl3pb l3_p2 conv_b l3_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xl3pc l3_nor h3 l3_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xh3an h3_b h3_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xh3ap h3_b h3_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xh3bn h3 h3_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xh3bp h3 h3_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
xl3an l3_b l3_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xl3ap l3_b l3_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xl3bn l3 l3_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xl3bp l3 l3_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
x3hn vrh h3 b3 avss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.475 as=0.475 pd=4.9 ps=4.9                $ scaled with the weight, same RC as b7
x3hp vrh h3_b b3 avdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.4125 as=0.5687 pd=3.82 ps=5.57          $ as its nfet
x3ln vrl l3 b3 avss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.475 as=0.475 pd=4.9 ps=4.9                $ scaled with the weight, same RC as b7
x3lp vrl l3_b b3 avdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.4125 as=0.5687 pd=3.82 ps=5.57          $ as its nfet

* bit 2 reference gates
xi2n dl2_b dl2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum, one nor input
xi2p dl2_b dl2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2.4x the nfet
xh2na h2_nor dl2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, parallel pull-down
xh2nb h2_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xh2nc h2_nor l2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xh2pa h2_p1 dl2 avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ three in series, rise near the fall
xh2pb h2_p2 conv_b h2_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xh2pc h2_nor l2 h2_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xl2na l2_nor dl2_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, parallel pull-down
xl2nb l2_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xl2nc l2_nor h2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xl2pa l2_p1 dl2_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three in series, rise near the fall
xl2pb l2_p2 conv_b l2_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xl2pc l2_nor h2 l2_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xh2an h2_b h2_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xh2ap h2_b h2_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xh2bn h2 h2_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xh2bp h2 h2_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
xl2an l2_b l2_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xl2ap l2_b l2_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xl2bn l2 l2_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xl2bp l2 l2_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
x2hn vrh h2 b2 avss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.2145 as=0.377 pd=1.96 ps=3.76             $ scaled with the weight, same RC as b7
x2hp vrh h2_b b2 avdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.2145 as=0.377 pd=1.96 ps=3.76           $ as its nfet
x2ln vrl l2 b2 avss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.2145 as=0.377 pd=1.96 ps=3.76             $ scaled with the weight, same RC as b7
x2lp vrl l2_b b2 avdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.2145 as=0.377 pd=1.96 ps=3.76           $ as its nfet

* bit 1 reference gates
xi1n dl1_b dl1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum, one nor input
xi1p dl1_b dl1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2.4x the nfet
xh1na h1_nor dl1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, parallel pull-down
xh1nb h1_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xh1nc h1_nor l1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xh1pa h1_p1 dl1 avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ three in series, rise near the fall
xh1pb h1_p2 conv_b h1_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xh1pc h1_nor l1 h1_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xl1na l1_nor dl1_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, parallel pull-down
xl1nb l1_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xl1nc l1_nor h1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xl1pa l1_p1 dl1_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three in series, rise near the fall
xl1pb l1_p2 conv_b l1_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xl1pc l1_nor h1 l1_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xh1an h1_b h1_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xh1ap h1_b h1_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xh1bn h1 h1_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xh1bp h1 h1_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
xl1an l1_b l1_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xl1ap l1_b l1_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xl1bn l1 l1_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xl1bp l1 l1_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
x1hn vrh h1 b1 avss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           $ scaled with the weight, same RC as b7
x1hp vrh h1_b b1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88         $ as its nfet
x1ln vrl l1 b1 avss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           $ scaled with the weight, same RC as b7
x1lp vrl l1_b b1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88         $ as its nfet

* bit 0 reference gates
xi0n dl0_b dl0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum, one nor input
xi0p dl0_b dl0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2.4x the nfet
xh0na h0_nor dl0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, parallel pull-down
xh0nb h0_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xh0nc h0_nor l0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xh0pa h0_p1 dl0 avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ three in series, rise near the fall
xh0pb h0_p2 conv_b h0_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xh0pc h0_nor l0 h0_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xl0na l0_nor dl0_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, parallel pull-down
xl0nb l0_nor conv_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, parallel pull-down
xl0nc l0_nor h0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, parallel pull-down
xl0pa l0_p1 dl0_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three in series, rise near the fall
xl0pb l0_p2 conv_b l0_p1 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ three in series
xl0pc l0_nor h0 l0_p2 avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ three in series
xh0an h0_b h0_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xh0ap h0_b h0_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xh0bn h0 h0_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xh0bp h0 h0_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
xl0an l0_b l0_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, small gate load
xl0ap l0_b l0_nor avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xl0bn l0 l0_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, small gate load
xl0bp l0 l0_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ 2.4x the nfet
x0hn vrh h0 b0 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum width
x0hp vrh h0_b b0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ as its nfet
x0ln vrl l0 b0 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum width
x0lp vrl l0_b b0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ as its nfet

* samp to sg and sg_b
* the complement path has an always-on pass gate in place of the first inverter,
* so both edges of a pair reach the final stages together
xsampan samp_n samp avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum first stage
xsampap samp_n samp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 2.4x the nfet
xsampdn samp avdd samp_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ always on, delay of one inverter
xsampdp samp avss samp_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ always on, delay of one inverter
xsampbn sg samp_n avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ drives nine nfet gates
xsampbp sg samp_n avdd avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38          $ 2.4x the nfet
xsampcn sg_b samp_d avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ drives nine larger pfet gates
xsampcp sg_b samp_d avdd avdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78        $ 2.4x the nfet

* rs_a to rsa and rsa_b
xrsaan rsa_n rs_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum first stage
xrsaap rsa_n rs_a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xrsadn rs_a avdd rsa_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrsadp rs_a avss rsa_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrsabn rsa rsa_n avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ about 20 fF of gate and wire
xrsabp rsa rsa_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xrsacn rsa_b rsa_d avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ about 20 fF of gate and wire
xrsacp rsa_b rsa_d avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ 2.3x the nfet

* rh_a to rha and rha_b
xrhaan rha_n rh_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum first stage
xrhaap rha_n rh_a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xrhadn rh_a avdd rha_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrhadp rh_a avss rha_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrhabn rha rha_n avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ about 20 fF of gate and wire
xrhabp rha rha_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xrhacn rha_b rha_d avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ about 20 fF of gate and wire
xrhacp rha_b rha_d avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ 2.3x the nfet

* rz_a to rza and rza_b
xrzaan rza_n rz_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum first stage
xrzaap rza_n rz_a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xrzadn rz_a avdd rza_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrzadp rz_a avss rza_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrzabn rza rza_n avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ about 20 fF of gate and wire
xrzabp rza rza_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xrzacn rza_b rza_d avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ about 20 fF of gate and wire
xrzacp rza_b rza_d avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ 2.3x the nfet

* rc_a to rca and rca_b
xrcaan rca_n rc_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum first stage
xrcaap rca_n rc_a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xrcadn rc_a avdd rca_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrcadp rc_a avss rca_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrcabn rca rca_n avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ about 20 fF of gate and wire
xrcabp rca rca_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xrcacn rca_b rca_d avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ about 20 fF of gate and wire
xrcacp rca_b rca_d avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ 2.3x the nfet

* rs_b to rsb and rsb_b
xrsban rsb_n rs_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum first stage
xrsbap rsb_n rs_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xrsbdn rs_b avdd rsb_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrsbdp rs_b avss rsb_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrsbbn rsb rsb_n avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ about 20 fF of gate and wire
xrsbbp rsb rsb_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xrsbcn rsb_b rsb_d avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ about 20 fF of gate and wire
xrsbcp rsb_b rsb_d avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ 2.3x the nfet

* rh_b to rhb and rhb_b
xrhban rhb_n rh_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum first stage
xrhbap rhb_n rh_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xrhbdn rh_b avdd rhb_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrhbdp rh_b avss rhb_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrhbbn rhb rhb_n avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ about 20 fF of gate and wire
xrhbbp rhb rhb_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xrhbcn rhb_b rhb_d avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ about 20 fF of gate and wire
xrhbcp rhb_b rhb_d avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ 2.3x the nfet

* rz_b to rzb and rzb_b
xrzban rzb_n rz_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum first stage
xrzbap rzb_n rz_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xrzbdn rz_b avdd rzb_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrzbdp rz_b avss rzb_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrzbbn rzb rzb_n avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ about 20 fF of gate and wire
xrzbbp rzb rzb_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xrzbcn rzb_b rzb_d avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ about 20 fF of gate and wire
xrzbcp rzb_b rzb_d avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ 2.3x the nfet

* rc_b to rcb and rcb_b
xrcban rcb_n rc_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum first stage
xrcbap rcb_n rc_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.4x the nfet
xrcbdn rc_b avdd rcb_d avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrcbdp rc_b avss rcb_d avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ always on, delay of one inverter
xrcbbn rcb rcb_n avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ about 20 fF of gate and wire
xrcbbp rcb rcb_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 2.3x the nfet
xrcbcn rcb_b rcb_d avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ about 20 fF of gate and wire
xrcbcp rcb_b rcb_d avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ 2.3x the nfet
.ends
