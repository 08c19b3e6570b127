daubranch-sar
=============

daubranch-sar is a 10-bit successive-approximation ADC for one column of a high-frame-rate
global-shutter image sensor, in SKY130 at 1.8 V. It converts one pixel row every 0.9 us, reset level
minus signal level over a 1.0 V span. Two coarse decisions select a pair of taps of a five-tap
reference ladder, and eight fine decisions on a binary-weighted MIM bank follow. Two reset branches
take turns. While one serves the conversion of the current pixel, the other samples the next
pixel's reset level, so reset sampling costs no conversion time. Both branches share one comparator
and one bank.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Feature
     - Value
   * - Resolution
     - 10 bits, LSB = (vr4 - vr0) / 1024 = 0.977 mV
   * - Row period
     - 0.9 us (45 cycles of a 50 MHz clock)
   * - Input
     - reset level 1.38 to 1.42 V, signal 0.40 to 1.42 V, code (Vrst - Vsig) / LSB clipped to 0 and 1023
   * - Analog supply current
     - 58.2 uA at tt, 1.8 V, 27 C (extracted core and leaves)
   * - Energy
     - 94.4 pJ a row at tt, 110 fJ per conversion step at an ENOB of 9.75
   * - Bank
     - 255 units and one dummy of 8.4 fF cap_mim_m3_1, about 2.2 pF, drawn with 152 dummy units
       around and beside them, 1473 um2 of MIM
   * - Column strip
     - 20 um wide. The bank, the sampling switches and the drivers are drawn in it, 371.1 um tall
       together (7422 um2). The core and sar_ctrl are not yet placed in it.
   * - Reset branches
     - two, each 256 units, mirrored about the comparator's vn input in the drawn core
   * - Comparator
     - two diode-loaded preamplifiers with output offset storage, StrongARM latch and SR latch
   * - Control
     - one SystemVerilog module, sar_ctrl, 369 cells of sky130_fd_sc_hd after synthesis in the stock OpenROAD flow

Block diagram
-------------

::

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

While branch X serves, its bottom plate sits on vr4, and the comparator sees

.. math::

   v_p - v_n = k \left( V_{rst} - V_{sig} - \mathrm{code} \cdot \mathrm{LSB} \right)
             + (k - k_r)(v_{r4} - V_{rst}) + V_{os}(X)

with k and kr the bank's and the branch's share of their top-plate capacitance. k and kr are matched
within 0.20 % on the extracted core and bank, so the second term stays under 0.1 LSB over the reset range.
sar_ctrl keeps a trial bit when dout is high (vp above vn).

Pins
----

sar_column, the analog column:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Type
     - Function
   * - vin
     - analog in
     - PGA output, reset level then signal level in every row
   * - vr0 .. vr4
     - analog in
     - reference ladder taps, 0.40, 0.65, 0.90, 1.15 and 1.40 V
   * - vcm
     - analog in
     - top-plate common mode, 1.0 V
   * - ibias
     - analog in
     - 5 uA into the column's own diode-connected NMOS
   * - samp, conv, dl7 .. dl0, th3 .. th0, tl3 .. tl0
     - logic in
     - bank sampling, reference switches, bit planes on VrL, tap selects
   * - rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b
     - logic in
     - branch switches (reset sample, hold on vr4, top plate to vcm, top plate to vn)
   * - azi, azs, latch
     - logic in
     - comparator input switches, storage clamps, latch clock
   * - dout
     - logic out
     - comparator decision, high when vp is above vn
   * - avdd, avss
     - supply
     - 1.7 to 1.9 V analog supply and ground

sar_ctrl, the control logic:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk, rst_n, row
     - in
     - 50 MHz clock, asynchronous reset, row start (one clock cycle high)
   * - cmp
     - in
     - comparator decision, from dout
   * - code[9:0], valid
     - out
     - result of the last row, valid low for a row that has no fresh reset sample
   * - branch
     - out
     - branch serving the current conversion, 0 for A
   * - samp, conv, dl[7:0], th[3:0], tl[3:0]
     - out
     - bank and reference lines to sar_column
   * - rs, rh, rz, rc of A and B, azi, azs, latch
     - out
     - branch and comparator lines to sar_column

Every control line passes a sky130_fd_sc_hd__buf_2 on the logic supply before it reaches
sar_column.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply, avdd and the logic supply
     - 1.7 to 1.9 V
   * - Temperature
     - -20 to 85 C
   * - Ladder taps
     - 200 ohm source impedance each, no local decoupling
   * - vcm
     - 1.0 V behind 500 ohm
   * - PGA output
     - 2 kohm source impedance, settled within 20 ns edges
   * - Clock
     - 50 MHz
   * - Process corners signed off
     - tt at 1.8 V and 27 C, ss at 1.7 V and -20 C with passives high, ff at 1.9 V and 85 C with
       passives low

Row timing
----------

A row is 45 cycles of clk (0.9 us at 50 MHz). Branch Y serves pixel n+1 and branch X is idle. The
rows alternate the branches. Each decision's cycles are a parameter of sar_ctrl. The two coarse
decisions take 4 cycles and the eight fine decisions 3. The latch fires on the falling clock edge in
the last cycle of each decision and is reset at the rising edge where sar_ctrl takes cmp and sets
the next trial, so the comparator gets about 47 ns from the trial's driver edge to the latch.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Phase
     - Cycles
     - Switches
   * - S
     - 0 to 7
     - samp, azi and azs on. The bank tracks Vsig(n+1). Y has rc on with its bottom plate floating.
       X closes rz at cycle 1, while azi holds vn.
   * - Release
     - 8 to 10
     - azs opens at cycle 8, azi at 9 and samp at 10.
   * - Coarse
     - 11 to 18
     - conv and Y's rh on. All plates on vr2, then on vr1 or vr3, with the latch at 14.5 and 18.5.
       X closes rs at cycle 13, once the PGA is back at the reset level.
   * - Fine
     - 19 to 42
     - eight decisions between VrH and VrL, the latch at 21.5, 24.5 and so on to 42.5.
   * - End
     - 43 and 44
     - X opens rz at cycle 43 and rs at 44, Y's rc and rh open at 43, the code is latched. The
       branches swap at the next row.

The first row after reset has no sampled reset level and is flagged invalid. A row that starts
more than 8 cycles after the previous row's scheduled end is flagged too, because its reset sample
is stale. A frame that starts after a pause therefore begins with a priming row whose code is
discarded.

Real-number model
-----------------

``model/sar_column_model.sv`` models sar_column in SystemVerilog with real inputs for vin, the taps
and vcm, and sar_ctrl drives it through the same lines as the transistors. It holds Vsig when samp
falls and each branch's Vrst when its rs falls. At each rising edge of latch it forms

.. math::

   v_p = v_{cm} + \sum_i C_i (V_i - V_{sig}) / C_{top}, \qquad
   v_n = v_{cm} + k_r (v_{r4} - V_{rst}(X))

with V_i the tap under plate i (the dummy stays on VrH), and decides
cmp = (vp - vn + Vos(X) + n > 0). Its parameters are

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Meaning and source
   * - C_BIT7 .. C_BIT0, C_DUMMY, C_TOP
     - the bank's capacitances in fF. The ratios come from AC runs of sar_cdac with sar_core, one
       bottom plate driven at a time, and C_TOP from a current probe at vp while converting.
   * - KR
     - the branch gain, from an AC run on vr4 with branch A serving
   * - VOS_A, VOS_B
     - each branch's offset, from nine comparator decisions of one row on sar_core with the bank,
       which runs the real sequence (reset sampling, S, release, rh on). The vr2 tap under every
       plate is moved after each latch by a bisection, to 1/16 LSB.
   * - NOISE, SEED
     - rms noise at the input and the seed of its Gaussian draw

``model/characterise.py`` makes all of these in one ngspice run of the extracted core at the
corner and mismatch sample, so that they share one mismatch draw. The model bench then solves every
transition level T1 to T1023 of each branch in the model by bisection, with Vrst = 1.40 V and Vrst -
Vsig from -20 mV to 1.02 V, and takes DNL over codes 1 to 1022 and INL against the end-point line.

The model's noise was off in every figure of this datasheet, because the linearity runs and the
comparison with the ramp need a deterministic model. The model bench does not compute a noise
sigma. A run with the noise on would take the noise row's estimate.

Results
-------

Each line of the table is one view. The extracted line is the column with the capacitance
extractions of the drawn core, bank, sampling switches and drivers, and sar_ctrl's cosimulation. The
leaf line is one drawn leaf alone, extracted, on its own bench. The model line is the real-number
model with parameters from the same extractions. Every figure is from ``.ci/run`` in a fresh clone at
commit 29edb7a (signoff 1.6c) on the 45-cycle row. The noise figures are estimates from .noise in the
comparing and auto-zero states plus kT/C, not transient noise runs. The idd row is held at tt only,
and the ss_cold and ff_hot figures are printed by the same ramp. The leaf rows are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 14 14 14

   * - Quantity
     - Limit
     - View
     - tt
     - ss_cold
     - ff_hot
   * - Code error on the 8-level ramp
     - 16 LSB
     - extracted
     - 0.8 LSB
     - 1.7 LSB
     - 2.6 LSB
   * - Mean code offset on the ramp
     - none
     - extracted
     - +0.55 LSB
     - -1.45 LSB
     - +1.93 LSB
   * - Fit error on 8 levels, alternating branches
     - 1.5 LSB
     - extracted
     - 0.25 LSB
     - 0.25 LSB
     - 0.63 LSB
   * - Row period
     - 1.2 us (stretch 0.9 us)
     - extracted
     - 0.9 us
     - 0.9 us
     - 0.9 us
   * - Analog supply current
     - 120 uA at tt
     - extracted
     - 58.2 uA
     - 56.6 uA
     - 62.6 uA
   * - Energy of a row (supply, bias and references)
     - none
     - extracted
     - 94.4 pJ
     - 86.8 pJ
     - 107.4 pJ
   * - Branch A minus B, mean +- 3 sigma of 30 samples
     - +-2 mV
     - extracted core
     - -0.067 to 0.095 mV
     - 0.020 to 0.135 mV
     - -0.117 to 0.150 mV
   * - Input-referred noise at 85 C, estimate
     - 350 uV (stretch 250 uV)
     - extracted
     - 183 uV
     - 176 uV
     - 193 uV
   * - Branch gain over bank gain, kr/k - 1
     - +-0.5 %
     - extracted
     - 0.19 %
     - 0.20 %
     - 0.19 %
   * - Largest model code minus transistor code on the ramp
     - 1 LSB
     - model against extracted
     - 0 LSB
     - 0 LSB
     - 1 LSB
   * - Largest DNL over 10 mismatch samples
     - 0.8 LSB
     - model
     -
     - 0.113 LSB
     -
   * - Largest INL over 10 mismatch samples, end-point line
     - 1.5 LSB
     - model
     -
     - 0.074 LSB
     -
   * - Missing codes over 10 mismatch samples
     - 0
     - model
     -
     - 0
     -
   * - Largest plate weight error of the bank
     - 0.075 LSB
     - leaf
     - 0.0086 LSB
     - 0.0071 LSB
     - 0.0105 LSB
   * - Largest coupling of a passing line to vp
     - 0.1 fF
     - leaf
     - 0.034 fF
     - 0.034 fF
     - 0.034 fF
   * - Sampling settling to 1/4 LSB, worst of four signal levels
     - 180 ns
     - leaf
     - 84.1 ns
     - 148.2 ns
     - 65.6 ns
   * - Largest plate error when azi opens
     - 0.25 LSB
     - leaf
     - 0.0002 LSB
     - 0.040 LSB
     - 0.0002 LSB
   * - Top plate settling after the MSB plate moves
     - 15 ns
     - leaf
     - 6.9 ns
     - 6.9 ns
     - 5.2 ns

In that run the ramp converted the ideal codes 40.3, 253.6, 258.4, 509.7, 514.2, 765.5, 770.3 and
990.6 to 41, 254, 259, 510, 515, 766, 771 and 991 at tt. The model gave the same codes at tt and
ss_cold, and one code more than the transistors on three rows at ff_hot. The model bench's offsets
at ss_cold lay between -3.35 and +0.66 mV over the 10 samples. At the crossing ss, 1.7 V, 85 C
(``make crossings-ramp``, outside CI, with the core alone extracted) the model read one code off the
transistors on two rows.

The energy of a row is the charge drawn from avdd, the bias feed, the five ladder taps and vcm over
the eight rows after the flagged one, times their voltages, per row. At tt it is 94.4 pJ, of which
0.18 pJ comes from the ladder. The noise estimate at tt (183 uV at 85 C) and the quantization step
give an SNR of 60.4 dB for a full-scale sine of the 1.0 V span and an ENOB of 9.75, so the energy per
conversion step is 110 fJ (``make plots`` from the run above). The logic supply is not included.

sar_ctrl passed its self-checking bench with no failure in 2549 checks and left no unknown output
bit after reset in Icarus. The stock OpenROAD flow synthesised it to 369 cells on sky130_fd_sc_hd,
routed it with no violation, and with the 5 % derate the worst setup slack was 0.250 ns
(ss_100C_1v60) and 1.095 ns (ff_n40C_1v95), and the worst hold slack 0.727 and 0.248 ns. The tightest
paths are the switch lines, which must leave within 2 ns of the edge, and cmp, which reaches the
registers half a cycle after the falling-edge latch.

.. image:: ramp_codes.png

.. image:: model_linearity.png

The model's DNL peaks at the fine MSB transition of each tap pair (codes 128, 384, 640 and 896),
where bit 7 meets bits 6 to 0. In this sample bit 7 weighs 128.86 units of bit 0, against 127.74 for
bits 6 to 0 together, so the step there is 0.11 LSB wide. Bit 6 weighs 64.35 units against 64.39 for
bits 5 to 0 and the dummy, so the DNL dips where bit 6 meets bits 5 to 0. The INL repeats over each
256-code segment, because the fine bank's span and the tap spacing differ by about 0.1 LSB.

.. image:: noise_terms.png

.. image:: sar_core_layout.png

.. image:: strip_layout.png

The drawn core, and below it the bank, the sampling switches and the drivers stacked in the 20 um
column strip, turned on its side with the top of the strip at the left (``make layout-picture``).
``column_strip.rst`` gives the strip's tracks, each leaf's height and the drivers' input positions.

Limits of the design
--------------------

- The row period is 0.9 us. Each decision's cycles are parameters of sar_ctrl, but only the
  45-cycle schedule is signed off.
- The codes are before trim. The mean code offset lies between -1.45 and +1.93 LSB over the three
  corners with the core and leaves extracted, and the comparator's residual offset spreads over about
  -3.4 to +0.7 mV with mismatch in the model bench at ss_cold.
- A frame that starts after a pause of more than 8 spare cycles begins with a priming row whose code
  is flagged invalid.
- The model takes each branch's offset from one static search at mid-scale. The charge at the
  comparator inputs at the last decision of a conversion spreads by about 0.2 mV from row to row,
  which the model does not carry. With the leaves extracted model_agree reads 1 LSB, its limit, at
  ff_hot.
- The crossing corners (ss at 1.7 V and 85 C, ff at 1.7 V and 85 C, ff at 1.9 V and -20 C, and
  passives high and low at tt) were run once on the block benches and the ramp on the 45-cycle row.
  They are recorded in ``crossings.rst``. They were run with the core alone extracted and were not
  run again with the leaves extracted. The leaves' own benches ran at tt, ss_cold and ff_hot only.
- sar_core is drawn on its own floorplan, not yet in the 20 um strip, and the column is not
  assembled. The ramp joins the four drawn cells' extractions at their ports, with an estimated
  5 fF on vp between the bank and the core, not through a flat extraction of the column.
