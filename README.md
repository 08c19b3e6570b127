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

The limits are the specification's. Each row has one line a view: the drawn core's extraction with
the rest of the column as schematics, and the real-number model, whose parameters come from the
extracted core. Every figure is from the 45-cycle row (0.9 us).

| Row | Limit | View | tt | ss_cold | ff_hot | Margin at the worst corner |
|---|---|---|---|---|---|---|
| Code error on the 8-level ramp (function_tt, function) | 16 LSB | extracted | 0.7 LSB | 1.7 LSB | 0.6 LSB | 14.3 LSB |
| Mean code offset on the ramp (code_offset_lsb, no limit, aim +-2 LSB) | | extracted | -0.45 LSB | -1.45 LSB | +0.18 LSB | |
| Row period (row_period) | 1.2 us | extracted | 0.9 us | 0.9 us | 0.9 us | 0.3 us |
| Row period, stretch (row_period_stretch) | 0.9 us | extracted | 0.9 us | 0.9 us | 0.9 us | 0 us |
| Fit error on 8 levels, alternating branches (ramp_fit) | 1.5 LSB | extracted | 0.25 LSB | 0.25 LSB | 0.52 LSB | 0.98 LSB |
| Analog supply current (idd) | 120 uA | extracted | 55.8 uA | | | 64 uA |
| Energy of a row, analog supply, bias and references (e_row_pj, no limit) | | extracted | 90.6 pJ | 83.3 pJ | 102.7 pJ | |
| Branch A minus B, mean +- 3 sigma of 30 samples (branch_diff) | +-2 mV | extracted | -0.067 to 0.095 mV | 0.020 to 0.135 mV | -0.117 to 0.150 mV | 1.85 mV |
| Branch A minus B on the core alone, no mismatch (branch_core, the project's own) | +-0.5 mV | extracted | 0.012 mV | 0.080 mV | 0.010 mV | 0.42 mV |
| Input-referred noise at 85 C, estimate (noise) | 350 uV | extracted | 183 uV | 176 uV | 192 uV | 158 uV |
| Input-referred noise at 85 C, stretch (noise_stretch) | 250 uV | extracted | 183 uV | 176 uV | 192 uV | 58 uV |
| Model against transistor codes on the ramp (model_agree) | 1 LSB | model against extracted | 0 LSB | 0 LSB | 0 LSB | 1 LSB |
| Model DNL, worst of 10 samples (model_dnl) | 0.8 LSB | model | | 0.082 LSB | | 0.72 LSB |
| Model INL, end-point line, worst of 10 samples (model_inl) | 1.5 LSB | model | | 0.062 LSB | | 1.44 LSB |
| Missing codes of the model, 10 samples (model_missing) | 0 | model | | 0 | | |
| Logic bench failures (logic_bench) and unknown outputs after reset (logic_reset) | 0 and 0 | RTL in Icarus | 0 and 0 | | | |
| Routing violations (flow_routed) | 0 | routed sar_ctrl | 0 | | | |
| Worst setup and hold slack, 5 % derate (flow_setup, flow_hold) | 0 ns | routed sar_ctrl | setup 0.250 ns at ss_100C_1v60 and 1.095 ns at ff_n40C_1v95, hold 0.727 and 0.248 ns | | | 0.248 ns |

Every figure comes from `.ci/run` in a fresh clone of main at commit b6ebb63 on 2026-12-22 with an
empty HOME and the shared documents beside it (signoff 1.6c), which took 10 minutes on 8 cores with
the two configurations side by side, and `bash .ci/setup && make` in a fresh clone with an empty HOME at 8ac1de8, whose ramp is the
same, exited 0 after 3 minutes. `signoff run signoff/sar_core.toml` gave SIGNOFF PASS and `signoff run
signoff/daubranch_sar.toml` gave SIGNOFF PASS, 16 of 16 specification items, the three faults and the lock.
The ramp's transient took 126 s at tt, 121 s at ss_cold and 117 s at ff_hot of one thread (ramp.log's
analysis time). In every view the noise is an estimate from .noise in the comparing and auto-zero
states plus kT/C, not a transient noise run. The schematic view (estimated wire loads, no drawn core)
was last run on the 55-cycle row at commit 92c0fe9 and is not repeated.

In that run the ramp at tt converted the eight levels (ideal codes 40.3, 253.6, 258.4, 509.7, 514.2,
765.5, 770.3 and 990.6) to 40, 253, 258, 509, 514, 765, 770 and 990, with the first row flagged and
the branches swapping on every row, and the model gave the same codes at all three corners. With the
noise estimate at tt (183 uV) and the quantization step, the ENOB is 9.75, and the row energy of
90.6 pJ at tt gives 105 fJ per conversion step (`make plots` from that run). The four planted faults
were caught: the storage caps by the noise row (368 and 467 uV), the bank unit by model_dnl (up to
1.0 LSB), azi before azs by logic_bench (464 failures), and the layout fault by LVS of the drawn
core.

`signoff/pending` holds one project row, model-charge-spread, which gates nothing: the model takes
its offsets from one static search, and the conversions' charge at the comparator inputs spreads by
about 0.2 mV from row to row at tt. At the crossing ss, 1.7 V, 85 C the ramp's model_err_lsb read
1 LSB. The corner crossings are recorded in `doc/crossings.rst` and the datasheet is
`doc/datasheet.rst`.

## Blocks

| Block | File | Contents | View in the column's rows |
|---|---|---|---|
| sar_sample | cells/sar_sample.spice | nine low-Vt transmission gates from vin to the bottom plates | schematic |
| sar_cdac | cells/sar_cdac.spice | 128, 64, ..., 1 and one dummy unit of 8.4 fF cap_mim_m3_1, written by cells/gen_cdac.py with the extracted branch array's loads | schematic |
| sar_rstbr | cells/sar_rstbr.spice, layout/sar_rstbr.tcl | 256 units and the rs, rh, rz and rc transmission gates | extracted, inside sar_core |
| sar_comp | cells/sar_comp.spice, layout/sar_comp.tcl | azi switches, two diode-loaded preamplifiers with output offset storage, StrongARM and SR latch | extracted, inside sar_core |
| sar_drv | cells/sar_drv.spice | tap multiplexers, break-before-make reference gates, gate-pair drivers | schematic |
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

## Drawn core

sar_core is drawn by `layout/sar_core.tcl` in Magic, which sources the comparator's and the branch's
own procedures, and `make layout` writes `build/gds/sar_core.gds` in a few seconds. Branch B is the
mirror image of branch A about the axis through the comparator's vn input, and both sit above the
comparator. `signoff/sar_core.toml` (kind analog, its own limits in `signoff/sar_core.limits.toml`)
checks DRC, LVS and one row on the core alone. `doc/drawn_core.rst` gives the floorplan and the
extracted loads, and `make layout-picture` drew `doc/sar_core_layout.png`.

![drawn core](doc/sar_core_layout.png)

## Running it

The project needs the machine's EDA tools on PATH (ngspice 45, Verilator, Icarus Verilog, Yosys,
Magic, OpenROAD), OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, and the
sign-off command `signoff`, which the project
uses as its sign-off tool and never changes. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list.

```
bash .ci/setup && make         # installs the packages, builds sar_ctrl's cosimulation library, draws the core, runs the ramp at tt
bash .ci/setup && make test    # unit tests, then signoff run on signoff/sar_core.toml and signoff/daubranch_sar.toml
```

`.ci/run` runs the second command, which requires SIGNOFF PASS on the drawn core and on the column.
It runs the two configurations side by side, the core's on 2 jobs and the column's on the rest, and took 10 minutes on 8 cores in the run named above. `signoff/pending` lists each row not yet
met. The design review table is in `doc/design_review.rst`, and the failures met on the way are in
`doc/design_notes.rst`. The datasheet is `doc/datasheet.rst`. Its plots are drawn by `make plots
RESULTS=<signoff's output folder of the column>` from a finished run, never in CI, and need matplotlib. The script also prints the row energy, the ENOB and the figure of merit.

| Bench | File | What it runs |
|---|---|---|
| ramp | benches/ramp.py | the whole column with sar_ctrl in d_cosim, one flagged row and 8 levels on alternating branches |
| branch | benches/branch.spice | sar_core, one reset level through A and through B with sar_ctrl's switch sequence |
| noise | benches/noise.spice | the column's .noise in the comparing and auto-zero states plus kT/C of every sampled node, an estimate |
| model | model/bench.py | the model's characterisation in one ngspice run of the extracted core with the bank, then every transition of the model |
| logic | benches/logic.py | the self-checking bench of sar_ctrl around the model, and the reset test, in Icarus |
| flow | flow/run.py | the stock OpenROAD flow for sar_ctrl on sky130_fd_sc_hd at 50 MHz, timed at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate |
| dac_settle | benches/dac_settle.spice | bank settling and break-before-make of sar_drv |
| comp_decision | benches/comp_decision.spice | comparator decisions through the real branches after full-scale trials, with the decision margin |
| logic_smoke | benches/logic_smoke.spice | sar_ctrl through d_cosim with a stand-in comparator |

The last three are block benches outside sign-off. They sit with the crossing corners in
`benches/crossings.toml`, which CI never runs, and `make crossings` runs them, with the branch and
noise decks, at every crossing and the ramp once at ss, 1.7 V, 85 C. `doc/crossings.rst` records
the figures.
