.subckt sar_rstbr vn vin vr4 vcm rs rs_b rh rh_b rz rz_b rc rc_b avdd avss

* reset sample, bottom plate to vin
xrsn bot rs vin avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ minimum, the pfet carries the 1.38 to 1.42 V reset level
xrsp bot rs_b vin avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ about 5 kohm, its 780 ns window settles 2 pF many times over

* hold, bottom plate to vr4
xrhn bot rh vr4 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ minimum, nearly off at 1.4 V
xrhp bot rh_b vr4 avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1.8 kohm at ss_cold, the plate settles in 35 ns before the first coarse latch

* top plate to vcm
xrzn top rz vcm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ lvt pair, 15 kohm at vcm and ss_cold
xrzp top rz_b vcm avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 30 ns into 2 pF, 1 us window

* top plate to vn
xrcn top rc vn avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ in series with the comparator input, so kept near 1 kohm
xrcp top rc_b vn avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1.9 kohm at ss_cold, its noise stays below the preamp band


* 256 units
xu0 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu1 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu2 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu3 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu4 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu5 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu6 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu7 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu8 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu9 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu10 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu11 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu12 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu13 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu14 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu15 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu16 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu17 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu18 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu19 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu20 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu21 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu22 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu23 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu24 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu25 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu26 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu27 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu28 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu29 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu30 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu31 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu32 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu33 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu34 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu35 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu36 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu37 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu38 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu39 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu40 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu41 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu42 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu43 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu44 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu45 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu46 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu47 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu48 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu49 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu50 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu51 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu52 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu53 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu54 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu55 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu56 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu57 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu58 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu59 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu60 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu61 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu62 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu63 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu64 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu65 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu66 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu67 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu68 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu69 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu70 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu71 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu72 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu73 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu74 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu75 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu76 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu77 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu78 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu79 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu80 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu81 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu82 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu83 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu84 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu85 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu86 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu87 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu88 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu89 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu90 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu91 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu92 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu93 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu94 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu95 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu96 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu97 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu98 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu99 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu100 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu101 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu102 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu103 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu104 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu105 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu106 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu107 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu108 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu109 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu110 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu111 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu112 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu113 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu114 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu115 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu116 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu117 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu118 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu119 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu120 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu121 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu122 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu123 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu124 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu125 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu126 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu127 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu128 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu129 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu130 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu131 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu132 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu133 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu134 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu135 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu136 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu137 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu138 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu139 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu140 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu141 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu142 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu143 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu144 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu145 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu146 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu147 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu148 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu149 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu150 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu151 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu152 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu153 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu154 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu155 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu156 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu157 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu158 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu159 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu160 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu161 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu162 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu163 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu164 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu165 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu166 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu167 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu168 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu169 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu170 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu171 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu172 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu173 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu174 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu175 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu176 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu177 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu178 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu179 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu180 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu181 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu182 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu183 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu184 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu185 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu186 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu187 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu188 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu189 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu190 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu191 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu192 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu193 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu194 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu195 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu196 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu197 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu198 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu199 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu200 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu201 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu202 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu203 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu204 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu205 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu206 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu207 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu208 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu209 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu210 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu211 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu212 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu213 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu214 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu215 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu216 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu217 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu218 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu219 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu220 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu221 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu222 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu223 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu224 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu225 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu226 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu227 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu228 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu229 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu230 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu231 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu232 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu233 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu234 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu235 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu236 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu237 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu238 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu239 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu240 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu241 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu242 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu243 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu244 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu245 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu246 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu247 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu248 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu249 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu250 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu251 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu252 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu253 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu254 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xu255 top bot sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
.ends
