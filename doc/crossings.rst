Corner crossings
================

CI signs the column off at three corners: tt, ss_cold (ss, 1.7 V, -20 C, passives high) and
ff_hot (ff, 1.9 V, 85 C, passives low). The specification's ranges allow other combinations, and
before the corners count as closed each block's shortest bench is run once at the crossings below.
A case that misses is either mended and kept as a row, or listed on this page.

The crossings are configured in ``benches/crossings.toml``, which includes
``signoff/daubranch_sar.toml`` and adds the five corners and the three block benches. It lies
outside ``signoff/``, so CI never runs it.

The figures on this page were taken with the idle branch's rz closing at cycle 13. sar_ctrl now
closes it at cycle 1 (R26 in the design review table). Of the crossing benches only comp_decision
was run again, at tt, and it read the same margin_mv (3.34 mV). The branch deck, whose rows the
change affects, is rerun at the three signed-off corners by CI.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 14 14 34

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
     - Case
   * - ss_1v7_85c
     - ss
     - 1.7 V
     - 85 C
     - typical
     - slow switches with the least gate drive and high temperature, where the fine decision is
       tightest (R8 in the design review table)
   * - ff_1v7_85c
     - ff
     - 1.7 V
     - 85 C
     - typical
     - fast and hot at low supply, the most leakage against the least gate drive
   * - ff_1v9_m20c
     - ff
     - 1.9 V
     - -20 C
     - typical
     - fast and cold at high supply
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high
     - passives high against typical transistors
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low
     - passives low against typical transistors

Running the crossings
---------------------

``make crossings-blocks`` runs the benches branch, noise, dac_settle and comp_decision at each
crossing corner, one run at a time, as ``signoff sim benches/crossings.toml BENCH --corner CORNER
--samples 0 -j 1 --out build/crossings/BENCH.CORNER``. Each run keeps its folder and its printed
summary (``build/crossings/BENCH.CORNER.log``, with the run time on the last line). A failed run does
not stop the others, and the target fails at the end if any run failed. ``make crossings-ramp``
runs the ramp once at ss_1v7_85c, which takes about 9 minutes, and ``make crossings`` runs both.

Once sar_core has its layout key in ``signoff/daubranch_sar.toml``, every bench that places
sar_core simulates its extracted netlist. Adding ``--schematic`` to the command holds the
schematic.

The block benches are plain decks. signoff supplies the models, the corner's temperature and vdd,
and the netlists of the project's cells and of the kit's logic cells. Every bench supply comes
from ``{vdd}``, and every control line passes a kit sky130_fd_sc_hd__buf_2 on its own dvdd.

Block benches
-------------

dac_settle
~~~~~~~~~~

sar_drv, sar_sample and sar_cdac go through one conversion with the ladder taps behind 200 ohm,
vcm behind 500 ohm and the PGA behind 2 kohm. The control lines come from sources behind 50 ohm
through kit buffers. The top plate carries the comparator's vcm switch and input gate, and the
reset-branch gate lines carry the gates that sar_rstbr places on them.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Figure
     - Meaning
     - Limit
   * - sample_err_b7_lsb, sample_err_b0_lsb
     - bottom plate of bit 7 and bit 0 against the top plate, less vsig - vcm, when azi opens
     - none
   * - top_gain
     - top-plate step over the 0.25 V step of every bottom plate when the tap pair changes
     - none
   * - settle_c11_lsb .. settle_c47_lsb, settle_worst_lsb
     - top plate 20 ns after each trial edge against its value 78 ns after it, in LSB at the top
       plate
     - 0.25 LSB (the DAC's share of the fine decision, daubranch-sar architecture, section
       Budgets)
   * - avdd_avg_ua
     - average avdd current of sar_drv and sar_sample over the row
     - 10 uA at tt (the drivers' share of the supply budget)
   * - bbm_overlap_v
     - the largest gate drive that both reference gates of a bit see at once
     - 0.7 V, where a low-Vt gate on the 0.4 V tap starts to conduct
   * - pair_skew_ns
     - largest time between a gate and its complement crossing mid-supply
     - none

comp_decision
~~~~~~~~~~~~~

sar_core is placed with branch A serving. The bench starts in cycle 50 of the row in which A
sampled the reset level (1.40 V) and B served. A's rz opens at cycle 51 and its rs at cycle 52,
then the serving row follows sar_ctrl's schedule: A's rc at cycle 0, azs and azi open at cycles 8
and 9, A's rh at cycle 11, B's rz at cycle 1 and its rs at cycle 13, and the latch high for one cycle at cycles
14, 18, ..., 50. Each line passes a kit buffer, the complement of a pair through its own. One MIM
plate of 31 x 31 um stands in for the bank on vp and is driven through 200 ohm. dout drives a kit
inverter, its load in the column.

The bench runs three transients. The first holds the plate at vsig and reads the residual vp - vn
at each latch edge, which the release and rh leave on the inputs. A 10 mV probe step on the plate
between the last two latch edges gives the gain from the plate to vp - vn. The second run takes the
residual out of the plate and reads pre2's output at each latch edge. With the gain from a 1 mV
probe step to o2p - o2n, this gives the comparator's threshold in vp - vn. The third run moves the
plate at each decision edge by the trial below, about that threshold. A trial of 1 LSB is 0.977 mV
at the converter input, so the comparator sees it scaled by the bank gain.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Trial
     - Input, LSB at the converter input
   * - 0 .. 4
     - +512, -0.25, +1, -512, +0.25
   * - 5 .. 9
     - -1, +512, -1, +0.25, -0.25

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Figure
     - Meaning
     - Limit
   * - margin_mv
     - the smallest pre2 output o2p - o2n at the latch's rising edge, signed so that positive is
       the right decision, over the quarter-LSB trials that follow a full-scale trial of the other
       sign (trials 1 and 4)
     - above 0
   * - pass_count
     - trials decided right, read from dout just before the next clock edge
     - 10
   * - t_decide_ns
     - the longest time from the latch's rising edge to dout crossing mid-supply, 99 where dout
       did not move within the cycle
     - 10 ns (the latch's share of the fine decision)
   * - vin_uv_K, o2_mv_K, dout_K, t_decide_ns_K
     - trial K's input about the threshold, its signed pre2 output, the decision and its time
     - none
   * - residual_mv, residual_spread_mv
     - mean and spread of the residual vp - vn over the ten latch edges
     - none
   * - offset_uv, offset_spread_uv
     - mean and spread of the comparator's threshold in vp - vn once the residual is out
     - none
   * - bank_gain, input_gain, o2_gain
     - gain from the plate to vp and to vp - vn, and from vp - vn to o2p - o2n
     - none
   * - idd_comp_ua, ibias_ua, itotal_ua
     - average avdd current of sar_core, the bias feed's current and their sum over the serving
       row
     - 55 uA at tt (pre1, pre2, bias and latch in the supply budget)

logic_smoke
~~~~~~~~~~~

sar_ctrl runs through d_cosim from the library that ``make rtl`` builds in ``build/``, with the
deck's I/O subcircuit (``benches/ctrl_io.spice``) and its kit buffers. A stand-in comparator behind
1 kohm answers 1, 0, 1, 0, ... 5 ns after each latch edge, so every valid row converts to code 682.
The logic has no process corner, so the bench runs at tt only.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Expected
   * - azs_to_azi_ns, azi_to_samp_ns
     - 20 ns each, one clock edge apart
   * - row_period_us
     - 1.1 us
   * - code_row2, code_row3
     - 682
   * - valid_row1, valid_row2
     - 0, then 1
   * - branch_row2, branch_row3
     - 1, then 0

The measures that these figures rest on (times, levels and the like) are printed as well. They are
left out of the tables below and stay in each run's log.

Results
-------

Every figure below comes from the extracted sar_core, with sar_drv, sar_sample and sar_cdac as
schematics, at commit 9540b5a: ``make crossings-blocks`` and ``make crossings-ramp`` at the
crossings, and ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out
build/crossings/BENCH.CORNER`` for comp_decision at the three CI corners and for dac_settle and
logic_smoke at tt. The noise bench runs at 85 C at every corner, as its row requires.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 12 12 10 10 8

   * - Corner
     - margin_mv (above 0)
     - t_decide_ns (10)
     - pass_count (10)
     - settle_worst_lsb (0.25)
     - bbm_overlap_v (0.7)
     - branch diff_mv (+-2)
     - noise_uv (350)
     - k, kr apart
   * - tt
     - 3.34
     - 2.05
     - 10
     - 0
     - 0.020
     - 0.014 (CI run)
     - 182.6 (CI run)
     - 0.21 %
   * - ss_cold
     - 3.65
     - 3.09
     - 10
     -
     -
     - 0.017 (CI run)
     - 175.7 (CI run)
     -
   * - ff_hot
     - 3.26
     - 1.64
     - 10
     -
     -
     - 0.012 (CI run)
     - 192.0 (CI run)
     -
   * - ss_1v7_85c
     - 3.01
     - 2.65
     - 10
     - 0
     - 0.020
     - -0.002
     - 188.9
     - -0.19 %
   * - ff_1v7_85c
     - **-3.00**
     - **99**
     - **8**
     - 0.0010
     - 0.022
     - -0.002
     - 181.2
     - -0.20 %
   * - ff_1v9_m20c
     - 3.64
     - 1.60
     - 10
     - 0
     - 0.035
     - 0.029
     - 177.4
     - -0.21 %
   * - tt_rc_high
     - 3.22
     - 2.05
     - 10
     - 0
     - 0.020
     - 0.014
     - 169.7
     - -0.17 %
   * - tt_rc_low
     - 3.35
     - 2.06
     - 10
     - 0
     - 0.020
     - 0.018
     - 197.6
     - -0.25 %

The branch and noise figures at the CI corners come from the CI-equivalent run named in the README,
the branch difference there without mismatch from ``signoff/sar_core.toml``. comp_decision draws
52 to 54 uA (limit 55 uA) at every corner, and dac_settle's drivers 1.7 uA at tt (limit 10 uA).
logic_smoke at tt gives every expected answer: azs to azi and azi to samp 20 ns each, a row period
of 1.1 us, code 682 on rows 2 and 3, valid 0 then 1, and the branch 1 then 0.

The ramp at ss_1v7_85c converted the eight levels (ideal codes 40.3, 253.6, 258.4, 509.7, 514.2,
765.5, 770.3 and 990.6) to 40, 253, 258, 509, 513, 765, 770 and 990, with a row period of 1.1 us, a
code error of 1.2 LSB (limit 16), a mean code offset of -0.58 LSB, a fit error of 0.62 LSB (limit
1.5) and 54.2 uA of supply current. It took 546 s of one thread.

Before the core was drawn the same benches ran on the schematic at commit 3255cc9 (``--schematic``),
with the same outcome: every figure met but comp_decision at ff_1v7_85c, which then decided 9 of 10
trials right with a margin of 2.34 mV.

Case not met
------------

At ff_1v7_85c comp_decision decides trials 8 and 9 (+0.25 and -0.25 LSB) wrongly, so pass_count
reads 8, t_decide_ns 99 (dout did not move) and margin_mv -3.0 mV.

The trial inputs drift because vp leaks while a positive full-scale trial holds it at 1.47 V. An
ngspice operating point of the devices on vp at ff, 85 C and 1.7 V, with vp at 1.472 V and vcm at
1.0 V, gives 2.4 nA through the azi pfet (xaipp) and 1.6 nA through the idle rc copy on vp (xmoffp),
both low-Vt pfets whose gates sit at avdd, only 0.23 V above vp. About 4 nA lowers vp by about
155 uV (0.16 LSB) in one 80 ns trial, and the bench's two positive full-scale trials add up. At 1.9 V
the same devices carry 20 pA, which is why ff_hot and ff_1v9_m20c are clean.

In a conversion only the first coarse trial lifts vp that far, for codes near the top of the range,
so the loss is at most about 0.16 LSB a row at this crossing. The circuit is left as it is, and the
case stands in ``signoff/pending``.

Run times
---------

One thread a run, with CI running beside the crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Run time
   * - branch
     - 9 to 13 s a corner
   * - noise
     - 5 to 10 s a corner
   * - dac_settle
     - 39 to 67 s a corner
   * - comp_decision
     - 93 to 111 s a corner
   * - ramp
     - 546 s at ss_1v7_85c
