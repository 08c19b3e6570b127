# daubranch-sar

daubranch-sar is a 10-bit column-parallel SAR ADC for the column readout of a high-frame-rate
global-shutter image sensor, in SKY130 at 1.8 V. It converts one pixel row in 1.1 us. Two coarse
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

Schematic simulation of the whole column, since no layout is drawn yet. The limits are the
specification's.

| Row | Limit | tt | ss_cold | ff_hot | Margin at the worst corner | Source |
|---|---|---|---|---|---|---|
| Code error on the 8-level ramp (function_tt, function) | 16 LSB | 2.8 LSB | 0.5 LSB | 6.3 LSB | 9.7 LSB | schematic |
| Row period (row_period) | 1.2 us | 1.1 us | 1.1 us | 1.1 us | 0.1 us | schematic |
| Row period, stretch (row_period_stretch) | 0.9 us | 1.1 us | 1.1 us | 1.1 us | missed by 0.2 us | schematic |
| Fit error on 8 levels, alternating branches (ramp_fit) | 1.5 LSB | 0.25 LSB | 0.52 LSB | 0.62 LSB | 0.88 LSB | schematic |
| Analog supply current (idd) | 120 uA | 52.0 uA | | | 68 uA | schematic |
| Branch A minus B, mean +- 3 sigma of 30 samples (branch_diff) | +-2 mV | -0.072 to 0.068 mV | -0.040 to 0.037 mV | -0.092 to 0.092 mV | 1.91 mV | schematic |
| Input-referred noise at 85 C, estimate (noise) | 350 uV | 190 uV | 182 uV | 202 uV | 148 uV | schematic, estimate |
| Input-referred noise at 85 C, stretch (noise_stretch) | 250 uV | 190 uV | 182 uV | 202 uV | 48 uV | schematic, estimate |
| Model against transistor codes (model_agree) | 1 LSB | | | | not built | model |
| Model DNL, INL and missing codes at ss_cold | 0.8, 1.5 LSB, 0 | | | | not built | model |
| Logic bench, reset test, flow | 0 failures, 0 unknowns, 0 violations, slack 0 ns | | | | not built | |

Every figure comes from one `signoff run signoff/daubranch_sar.toml` (signoff 1.6c) made by
`.ci/run` in a fresh clone of main at commit 92c0fe9 on 2026-12-21, on the schematic netlists with estimated wire loads.
The noise is an estimate from .noise in the comparing and auto-zero states plus kT/C, not a transient
noise run. The ramp at tt converted the eight levels (ideal codes 40.3, 253.6, 258.4, 509.7, 514.2,
765.5, 770.3 and 990.6) to 43, 256, 261, 512, 517, 768, 773 and 993, with the first row flagged and
the branches swapping on every row. The ramp takes 22 to 23 minutes of one thread at each corner,
against a budget of 10 minutes.

The model rows, the logic bench and the flow are not built yet, and stand in `signoff/pending`
with the other open items.

## Blocks

| Block | File | Contents |
|---|---|---|
| sar_sample | cells/sar_sample.spice | nine low-Vt transmission gates from vin to the bottom plates |
| sar_cdac | cells/sar_cdac.spice | 128, 64, ..., 1 and one dummy unit of 8.4 fF cap_mim_m3_1, written by cells/gen_cdac.py |
| sar_rstbr | cells/sar_rstbr.spice | 256 units and the rs, rh, rz and rc transmission gates |
| sar_comp | cells/sar_comp.spice | azi switches, two diode-loaded preamplifiers with output offset storage, StrongARM and SR latch |
| sar_drv | cells/sar_drv.spice | tap multiplexers, break-before-make reference gates, gate-pair drivers |
| sar_core | cells/sar_core.spice | sar_comp, sar_rstbr A and B, and copies of the rc switches on vp |
| sar_column | cells/sar_column.spice | the top level that benches include |
| sar_ctrl | rtl/sar_ctrl.sv | sequencing, SAR register, tap selection, branch alternation |

The row schedule, the ports and the budgets follow daubranch-sar architecture, sections Blocks and
ports, One row and Budgets, with the changes listed as R9 to R15 in the design review table. The first
row after reset, and the first row after a pause of more than 8 spare cycles between rows, are
flagged invalid, because the idle branch then holds no reset level or a stale one. A frame that
starts after a pause therefore begins with a priming row whose code is discarded.

## Running it

The project needs the machine's EDA tools on PATH (ngspice 45, Verilator, Icarus Verilog, Yosys)
and the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

```
bash .ci/setup && make         # installs the packages, builds sar_ctrl's cosimulation library, runs the ramp at tt
bash .ci/setup && make test    # unit tests, the logic test, then signoff run on signoff/daubranch_sar.toml
```

`.ci/run` runs the second command. It took 20 minutes on 8 cores in the run named above, most
of it the three ramps. `signoff/pending` lists each row not yet met and each part not
yet built. The design review table is in `doc/design_review.rst`, and the failures met on the way
are in `doc/design_notes.rst`.

| Bench | File | What it runs |
|---|---|---|
| ramp | benches/ramp.py | the whole column with sar_ctrl in d_cosim, one flagged row and 8 levels on alternating branches |
| branch | benches/branch.spice | sar_core, one reset level through A and through B with sar_ctrl's switch sequence |
| noise | benches/noise.spice | the column's .noise in the comparing and auto-zero states plus kT/C of every sampled node, an estimate |
| dac_settle | benches/dac_settle.spice | bank settling and break-before-make of sar_drv, at tt |
| comp_decision | benches/comp_decision.spice | comparator decisions after overload, at tt |
| logic_smoke | benches/logic_smoke.spice | sar_ctrl through d_cosim with a stand-in comparator, at tt |

The last three are block benches outside sign-off, run by hand in benches/ with `ngspice -b`.
