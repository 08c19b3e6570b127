.subckt sar_comp vp vn vcm azi azs latch dout ibias avdd avss

* control complements
xazi1n azi_b azi avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ drives about 90 fF of switch gates in 0.2 ns
xazi1p azi_b azi avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ rise matched to the nfet fall
xazi2n azi_t azi_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ same drive as azi_b, so both switch gates move together
xazi2p azi_t azi_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ rise matched to the nfet fall
xazi3n azi_d azi_t avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ one stage after azi_t, so the nfet dummies close after the main nfets open
xazi3p azi_d azi_t avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ rise matched to the nfet fall
xazs1n azs_b azs avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ light load, two small clamps
xazs1p azs_b azs avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ rise matched to the nfet fall
xazs2n azs_t azs_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load, two small clamps
xazs2p azs_t azs_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ rise matched to the nfet fall
xlat1n latch_b latch avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the bench buffer
xlat1p latch_b latch avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ rise matched to the nfet fall
xlat2n latch_t latch_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tapers up to the last stage
xlat2p latch_t latch_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ rise matched to the nfet fall
xlat3n clk_b latch_t avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drives the latch tail and four reset devices
xlat3p clk_b latch_t avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ sharp evaluate edge, under 0.2 ns

* input auto-zero switches
* The pfet carries the switch at ss_cold, where the nfet with its source at vcm is off. Half-size
* dummies clocked in antiphase cancel the channel charge, because vn holds only about 0.15 pF.
* Each dummy is gated one stage after its main device, so it takes up charge only once the node floats.
* The pfets and their dummies are drawn in 6 um fingers. A low-Vt pfet finger of 3 um falls in the
* kit's narrow bin and leaks four times as much, which discharged vp during a full-scale trial at ff,
* 1.7 V and 85 C.
xaipn vp azi_t vcm avss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ same gate area as the pfet, balances its charge at tt
xaipp vp azi_b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ two 6 um fingers, 1.15 kohm with the nfet at vcm, ss_cold
xaipdn vp azi_d vp avss sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.15 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 $ just under half, trims the residual step at tt
xaipdp vp azi_t vp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ half of the pfet switch
xainn vn azi_t vcm avss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ same as the vp switch
xainp vn azi_b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ same as the vp switch
xaindn vn azi_d vn avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ wider than on vp, takes up the charge that vn keeps from its switch once rh drives the branch
xaindp vn azi_t vn avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ same as the vp dummy

* bias mirror
xbias ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit device, 5 uA, vdsat under 0.2 V
xt1a tail1 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre1 tail, 6 units for 30 uA
xt1b tail1 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre1 tail unit
xt1c tail1 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre1 tail unit
xt1d tail1 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre1 tail unit
xt1e tail1 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre1 tail unit
xt1f tail1 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre1 tail unit
xt2a tail2 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre2 tail, 3 units for 15 uA
xt2b tail2 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre2 tail unit
xt2c tail2 ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pre2 tail unit

* pre1
* The pre1 outputs are clamped, because a full-scale trial would otherwise lift one storage
* node above avdd, where the clamp pfet leaks and shifts the stored offset at 85 C.
xp1a o1n vp tail1 avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gm near 0.3 mS at 15 uA, gate area kept to 1.8 um2
xp1b o1p vn tail1 avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches the vp side
xl1a o1n o1n avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gain about 4.3, output near 0.7 V at ss_cold
xl1b o1p o1p avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches the other load
xdca o1p o1p o1n avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ swing clamp, off below 0.4 V difference
xdcb o1n o1n o1p avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ swing clamp, the other direction
xcbw1 o1p o1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 102 fF across the outputs, bounds the noise bandwidth while the clamps are on

* offset storage
xcsp i2p o1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 206 fF, stored kT/C under 50 uV at the input
xcsn i2n o1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matches the other storage cap
xkpn i2p azs_t vcm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ helps the pfet at tt and ff
xkpp i2p azs_b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 kohm at ss_cold, settles 0.2 pF well inside 160 ns
xknn i2n azs_t vcm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the other clamp
xknp i2n azs_b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the other clamp

* pre2
xp2a o2n i2p tail2 avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half of pre1 at half the current
xp2b o2p i2n tail2 avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the other side
xl2a o2n o2n avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same overdrive as pre1 loads at half the current
xl2b o2p o2p avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ matches the other load
xcbw o2p o2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 53 fF across the outputs, pre2 pole near 40 MHz

* strongarm latch
* The latch has PMOS inputs, because pre2 sits near 0.63 V at ss_cold, where an NMOS pair is nearly off.
xsat ts clk_b avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ strong tail, regeneration near 1 ns at ss_cold
xsia da o2p ts avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ low vt keeps the pair on at 1.1 V input level, ff_hot
xsib db o2n ts avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ matches the other input
xspa outa outb da avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ cross-coupled pair
xspb outb outa db avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ cross-coupled pair
xsna outa outb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ cross-coupled pair
xsnb outb outa avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ cross-coupled pair
xsra outa clk_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ reset, 60 ns available
xsrb outb clk_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ reset
xsrc da clk_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ reset of the inner node, clears memory
xsrd db clk_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ reset of the inner node

* latch output buffers
* Equal inverters isolate the latch from the set-reset pair, whose input load depends on the
* stored state and would otherwise favour repeating the previous decision.
xiana ia outa avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, equal load on both latch outputs
xiapa ia outa avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ rise matched to the nfet fall
xianb ib outb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same as the other side
xiapb ib outb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ same as the other side

* set-reset latch
* The qb gate takes azi_b as a third input, so dout is cleared during auto-zero and starts defined.
xqna q ib qm avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ two-high stack
xqnb qm qb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ two-high stack
xqpa q ib avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ set input
xqpb q qb avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ feedback
xbna qb ia bm1 avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ three-high stack
xbnb bm1 q bm2 avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ three-high stack
xbnc bm2 azi_b avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high stack, clear input
xbpa qb ia avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ reset input
xbpb qb q avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ feedback
xbpc qb azi_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clear pull-up

* output driver
xdon dout qb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the logic input and routing
xdop dout qb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ rise matched to the nfet fall

.ends
