# daubranch-sar

daubranch-sar is a 10-bit column-parallel SAR ADC for the column readout of a high-frame-rate
global-shutter image sensor, in SKY130 at 1.8 V. It converts one pixel row in 0.9 us. Two coarse
decisions pick a tap pair from a five-tap reference ladder, and eight fine decisions on a
binary-weighted MIM bank follow. Two reset branches take turns. While one serves the conversion of
the current pixel, the other samples the next pixel's reset level, so reset sampling costs no
conversion time. Both branches share one comparator and one bank. The code is the reset level minus
the signal level over a 1.0 V span.

```
  vr0..vr4 ──► sar_drv ──── b7..b0, bd ──────────┐
                 ▲    └──── gate pairs ─┐        │
                 │                      ▼        ▼
  vin (PGA) ─────┼────────────────► sar_sample ─► sar_cdac ── vp ──┐
                 │                                                 ▼
                 │        ┌─────────────────── sar_core ─────────────────────┐
  vin, vr4, vcm ─┼──────► │ sar_rstbr A ──┐                                   │
                 │        │ sar_rstbr B ──┴── vn ──► sar_comp ──► dout ───────┼──► sar_ctrl
                 │        └───────────────────────────────────────────────────┘
                 └──────────────────────── control lines ◄────────────────────────┘
```

## Results

The limits are the specification's, and the leaves' rows are the project's own. Each row has one line
a view. "Extracted" is the column with the drawn core and the drawn bank, sampling switches and
drivers as their capacitance extractions, and sar_ctrl's cosimulation. "Leaf" is one drawn leaf
alone, extracted, on its own bench. "Model" is the real-number model, whose parameters come from the
same extractions. Every figure of the column is from the 45-cycle row (0.9 us).

| Row | Limit | View | tt | ss_cold | ff_hot | Margin at the worst corner |
|---|---|---|---|---|---|---|
| Code error on the 8-level ramp (function_tt, function) | 16 LSB | extracted | 0.8 LSB | 1.7 LSB | 2.6 LSB | 13.4 LSB |
| Mean code offset on the ramp (code_offset_lsb, no limit, aim +-2 LSB) | | extracted | +0.55 LSB | -1.45 LSB | +1.93 LSB | |
| Row period (row_period) | 1.2 us | extracted | 0.9 us | 0.9 us | 0.9 us | 0.3 us |
| Row period, stretch (row_period_stretch) | 0.9 us | extracted | 0.9 us | 0.9 us | 0.9 us | 0 us |
| Wander of the buffered samp edge from row to row (samp_wander_ps, no limit) | | extracted | 3 ps | 5 ps | 2 ps | |
| Fit error on 8 levels, alternating branches (ramp_fit) | 1.5 LSB | extracted | 0.25 LSB | 0.25 LSB | 0.63 LSB | 0.87 LSB |
| Analog supply current (idd) | 120 uA | extracted | 58.2 uA | | | 61.8 uA |
| Energy of a row, analog supply, bias and references (e_row_pj, no limit) | | extracted | 94.4 pJ | 86.8 pJ | 107.4 pJ | |
| Branch A minus B, mean +- 3 sigma of 30 samples (branch_diff) | +-2 mV | extracted core | -0.067 to 0.095 mV | 0.020 to 0.135 mV | -0.117 to 0.150 mV | 1.85 mV |
| Branch A minus B on the core alone, no mismatch (branch_core, the project's own) | +-0.5 mV | extracted core | 0.012 mV | 0.080 mV | 0.010 mV | 0.42 mV |
| Input-referred noise at 85 C, estimate (noise) | 350 uV | extracted | 183 uV | 176 uV | 193 uV | 157 uV |
| Input-referred noise at 85 C, stretch (noise_stretch) | 250 uV | extracted | 183 uV | 176 uV | 193 uV | 57 uV |
| Branch gain kr over bank gain k, minus 1 (gain_match, the project's own) | +-0.5 % | extracted | 0.19 % | 0.20 % | 0.19 % | 0.30 % |
| Model against transistor codes on the ramp (model_agree) | 1 LSB | model against extracted | 0 LSB | 0 LSB | 1 LSB | 0 LSB |
| Model DNL, worst of 10 samples (model_dnl) | 0.8 LSB | model | | 0.113 LSB | | 0.69 LSB |
| Model INL, end-point line, worst of 10 samples (model_inl) | 1.5 LSB | model | | 0.074 LSB | | 1.43 LSB |
| Missing codes of the model, 10 samples (model_missing) | 0 | model | | 0 | | |
| Logic bench failures (logic_bench) and unknown outputs after reset (logic_reset) | 0 and 0 | RTL in Icarus | 0 and 0 | | | |
| Routing violations (flow_routed) | 0 | routed sar_ctrl | 0 | | | |
| Worst setup and hold slack, 5 % derate (flow_setup, flow_hold) | 0 ns | routed sar_ctrl | setup 0.250 ns at ss_100C_1v60 and 1.095 ns at ff_n40C_1v95, hold 0.727 and 0.248 ns | | | 0.248 ns |
| Largest plate weight error of the bank (bank_weights, the project's own) | 0.075 LSB | leaf | 0.0086 LSB | 0.0071 LSB | 0.0105 LSB | 0.064 LSB |
| Largest coupling of a passing line to vp (bank_coupling, the project's own) | 0.1 fF | leaf | 0.034 fF | 0.034 fF | 0.034 fF | 0.066 fF |
| Sampling settling to 1/4 LSB, worst of four signal levels (sample_settle, the project's own) | 180 ns | leaf | 84.1 ns | 148.2 ns | 65.6 ns | 31.8 ns |
| Largest plate error at azi's opening (sample_error, the project's own) | 0.25 LSB | leaf | 0.0002 LSB | 0.040 LSB | 0.0002 LSB | 0.21 LSB |
| Top plate settling after the MSB moves (drv_settle, the project's own) | 15 ns | leaf | 6.9 ns | 6.9 ns | 5.2 ns | 8.1 ns |
| Top plate step when the MSB moves from vr3 to vr2 (drv_step, the project's own) | -135 to -110 mV | leaf | -122.6 mV | -123.0 mV | -122.1 mV | 12.0 mV |

Every figure comes from `.ci/run` in a fresh clone of main at commit 29edb7a on 2026-12-23, at a path
that holds capital letters, with an empty HOME and the shared documents beside it (signoff 1.6c).
It took 15 minutes on 8 cores with the three configurations side by side. An earlier run at 7cf6e88,
before the leaves' scripts took the strip's shared drawing procedures (the same shapes, compared
layer by layer), gave every figure the same in 13 minutes. `bash .ci/setup && make` in another fresh
clone with an empty HOME, also at a path with capitals, exited 0 with the same codes at tt, after 4
minutes at 7cf6e88 and after 6 minutes at 29edb7a. `signoff run signoff/sar_core.toml`, `signoff run
signoff/sar_leaves.toml` and `signoff run signoff/daubranch_sar.toml` each gave SIGNOFF PASS: 17 of
17 rows of the column, the three faults and the lock; the core's DRC, LVS, branch_core and its layout
fault; and the leaves' DRC, LVS (256, 18 and 334 devices), six rows and the bank's layout fault. The
ramp's transient took 235 s at tt, 272 s at ss_cold and 265 s at ff_hot of one thread (ramp.log's
analysis time; 201, 217 and 196 s in the run at 7cf6e88). In every view the noise is an estimate from .noise in the comparing and auto-zero
states plus kT/C, not a transient noise run. signoff's own table labels the rows of the project's
commands "met on the schematic", because it takes their figures as printed; those commands read the
extracted netlists that signoff hands them. The schematic view with estimated wire loads was last run
on the 55-cycle row at commit 92c0fe9 and is not repeated.

In that run the ramp at tt converted the eight levels (ideal codes 40.3, 253.6, 258.4, 509.7, 514.2,
765.5, 770.3 and 990.6) to 41, 254, 259, 510, 515, 766, 771 and 991, with the first row flagged and
the branches swapping on every row, and the model gave the same codes at tt and ss_cold and one code
more on three rows at ff_hot. With the noise estimate at tt (183 uV at 85 C) and the quantization
step, the ENOB is 9.75, and the row energy of 94.4 pJ at tt gives 110 fJ per conversion step (`make
plots` from that run). The five planted faults were caught: the storage caps by the noise row (369 to
469 uV), the bank unit, missing from the bank's schematic and its layout script, by model_dnl (0.86
to 0.94 LSB), azi before azs by logic_bench (464 failures), the core's layout fault by LVS of the
core, and one unit of the bank drawn without its top-plate contact by LVS of the bank.

`signoff/pending` holds two rows, which gate nothing. model-charge-spread: the model takes its
offsets from one static search, and the conversions' charge at the comparator inputs spreads by
about 0.2 mV from row to row, so model_agree reads 1 LSB, its limit, at ff_hot. column-strip-core:
the core is not yet drawn in the strip, and the column is not assembled. At the crossing ss, 1.7 V,
85 C the ramp's model_err_lsb read 1 LSB with the core alone extracted; the crossings were not run
again with the leaves extracted. The corner crossings are recorded in `doc/crossings.rst` and the
datasheet is `doc/datasheet.rst`.

## Blocks

| Block | File | Contents | View in the column's rows |
|---|---|---|---|
| sar_sample | cells/sar_sample.spice, layout/sar_sample.tcl | nine low-Vt transmission gates from vin to the bottom plates, 6.5 um of the strip | extracted |
| sar_cdac | cells/sar_cdac.spice, layout/sar_cdac.tcl | 128, 64, ..., 1 and one dummy unit of 8.4 fF cap_mim_m3_1 (the schematic written by cells/gen_cdac.py), drawn with 152 dummy units, 202.1 um of the strip | extracted |
| sar_rstbr | cells/sar_rstbr.spice, layout/sar_rstbr.tcl | 256 units and the rs, rh, rz and rc transmission gates | extracted, inside sar_core |
| sar_comp | cells/sar_comp.spice, layout/sar_comp.tcl | azi switches, two diode-loaded preamplifiers with output offset storage, StrongARM and SR latch | extracted, inside sar_core |
| sar_drv | cells/sar_drv.spice, layout/sar_drv.tcl | tap multiplexers, break-before-make reference gates, gate-pair drivers, 162.5 um of the strip | extracted |
| sar_core | cells/sar_core.spice, layout/sar_core.tcl | sar_comp, sar_rstbr A and B, and copies of the rc switches on vp | extracted |
| sar_column | cells/sar_column.spice | the top level that benches include | |
| sar_ctrl | rtl/sar_ctrl.sv | sequencing, SAR register, tap selection, branch alternation | Verilator through d_cosim, Icarus in the logic bench, 369 cells of sky130_fd_sc_hd after synthesis |
| sar_column_model | model/sar_column_model.sv | real-number model of sar_column, driven by sar_ctrl | Icarus |

The row schedule, the ports and the budgets follow daubranch-sar architecture, sections Blocks and
ports, One row and Budgets, with the changes listed in the design review table. The idle branch's
rz closes at cycle 1, while azi holds vn, and its rs at cycle 13, once the PGA is back at the reset
level (R26). The first row after reset, and the first row after a pause of more than 8 spare cycles between rows, are
flagged invalid, because the idle branch then holds no reset level or a stale one. A frame that
starts after a pause therefore begins with a priming row whose code is discarded.

## Drawn layout

sar_core is drawn by `layout/sar_core.tcl` in Magic, which sources the comparator's and the branch's
own procedures. Branch B is the mirror image of branch A about the axis through the comparator's vn
input, and both sit above the comparator. `signoff/sar_core.toml` (kind analog, its own limits in
`signoff/sar_core.limits.toml`) checks DRC, LVS and one row on the core alone. `doc/drawn_core.rst`
gives its floorplan and extracted loads.

![drawn core](doc/sar_core_layout.png)

The bank, the sampling switches and the drivers are drawn as leaves of a strip 20 um wide by
`layout/sar_cdac.tcl`, `layout/sar_sample.tcl` and `layout/sar_drv.tcl`, on the shared geometry of
`layout/strip.tcl`: rails at both sides, the plate lines and the channel of switch lines on fixed
vertical tracks, vp leaving the bank's top on the strip's axis, and the reference taps crossing the
drivers on horizontal tracks, so that columns abut. Every line that crosses a leaf is a port of it.
Stacked, the three leaves are 371.1 um tall (7422 um2), and the bank holds 1473 um2 of MIM.
`signoff/sar_leaves.toml` (kind analog, limits in `signoff/sar_leaves.limits.toml`) checks their DRC
and LVS, one row on each leaf alone at the three corners and the bank's layout fault.
`doc/column_strip.rst` gives the strip's tracks, the leaves' floorplans and the drivers' input
positions. sar_core is not yet redrawn into the strip (`signoff/pending`, column-strip-core).
`make layout` draws all four cells into `build/gds/` in a few seconds, and `make layout-picture` drew
both pictures. The strip is turned on its side, with its top at the left.

![column strip](doc/strip_layout.png)

## Running it

The project needs the machine's EDA tools on PATH (ngspice 45, Verilator, Icarus Verilog, Yosys,
Magic, OpenROAD), OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, and the
sign-off command `signoff`, which the project
uses as its sign-off tool and never changes. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list.

```
bash .ci/setup && make         # installs the packages, builds sar_ctrl's cosimulation library, draws the core and the leaves, runs the ramp at tt
bash .ci/setup && make test    # unit tests, then signoff run on signoff/sar_core.toml, signoff/sar_leaves.toml and signoff/daubranch_sar.toml
```

`.ci/run` runs the second command, which requires SIGNOFF PASS on the drawn core, on the drawn
leaves and on the column. It runs the core's and the leaves' configurations one after the other on
2 jobs beside the column's on the rest, and took 15 minutes on 8 cores in the run named above. `signoff/pending` lists each row not yet
met. The design review table is in `doc/design_review.rst`, and the failures met on the way are in
`doc/design_notes.rst`. The datasheet is `doc/datasheet.rst`. Its plots are drawn by `make plots
RESULTS=<signoff's output folder of the column>` from a finished run, never in CI, and need matplotlib. The script also prints the row energy, the ENOB and the figure of merit.

| Bench | File | What it runs |
|---|---|---|
| ramp | benches/ramp.py | the whole column with sar_ctrl in d_cosim, one flagged row and 8 levels on alternating branches |
| branch | benches/branch.spice | sar_core, one reset level through A and through B with sar_ctrl's switch sequence |
| noise | benches/noise.spice | the column's .noise in the comparing and auto-zero states plus kT/C of every sampled node, an estimate |
| model | model/bench.py | the model's characterisation in one ngspice run of the extracted core, bank, sampling switches and drivers, then every transition of the model |
| logic | benches/logic.py | the self-checking bench of sar_ctrl around the model, and the reset test, in Icarus |
| flow | flow/run.py | the stock OpenROAD flow for sar_ctrl on sky130_fd_sc_hd at 50 MHz, timed at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate |
| bank | benches/bank.spice | the drawn bank alone, each plate's weight and each passing line's coupling to vp from AC runs |
| sample | benches/sample.spice | the drawn sampling switches into the bank, with the drivers' open gates as load, settling after the PGA's step at four signal levels |
| drv | benches/drv.spice | the drawn drivers moving the bank's MSB plate from vr3 to vr2, the top plate's step and settling |
| dac_settle | benches/dac_settle.spice | bank settling and break-before-make of sar_drv |
| comp_decision | benches/comp_decision.spice | comparator decisions through the real branches after full-scale trials, with the decision margin |
| logic_smoke | benches/logic_smoke.spice | sar_ctrl through d_cosim with a stand-in comparator |

The last three are block benches outside sign-off. They sit with the crossing corners in
`benches/crossings.toml`, which CI never runs, and `make crossings` runs them, with the branch and
noise decks, at every crossing and the ramp once at ss, 1.7 V, 85 C. `doc/crossings.rst` records
the figures.
