Corner crossings
================

CI signs the column off at three corners: tt, ss_cold (ss, 1.7 V, -20 C, passives high) and
ff_hot (ff, 1.9 V, 85 C, passives low). The specification's ranges allow other combinations, and
before the corners count as closed each block's shortest bench is run once at the crossings below.
A case that misses is either mended and kept as a row, or listed on this page.

The crossings are configured in ``benches/crossings.toml``, which includes
``signoff/daubranch_sar.toml`` and adds the five corners and the three block benches. It lies
outside ``signoff/``, so CI never runs it.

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
runs the ramp once at ss_1v7_85c, which takes about 20 minutes, and ``make crossings`` runs both.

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
and 9, A's rh at cycle 11, B's rz and rs at cycle 13, and the latch high for one cycle at cycles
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

Every figure below is a schematic result. The cells are those of commit 3255cc9, which holds the
bank's wire loads taken from the extracted branch array, and the benches are those described above.
Each run is named by its command, with ``--out build/crossings/BENCH.CORNER`` added so that its
folder is kept. The runs at the crossings and at ss_cold and ff_hot carry ``--schematic``, because
the layout key of sar_core had landed before them.

comp_decision
~~~~~~~~~~~~~

Made by ``signoff sim benches/crossings.toml comp_decision --corner CORNER --samples 0 -j 1
--schematic``. The columns ss_cold and ff_hot are CI corners, run for comparison. The limits are those of the figure table above, and every figure without one is
recorded only. Every limit is met except where marked.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_1v7_85c
     - ff_1v7_85c
     - ff_1v9_m20c
     - tt_rc_high
     - tt_rc_low
     - ss_cold
     - ff_hot
   * - margin_mv
     - 4.16
     - 3.91
     - 2.34
     - 4.34
     - 4.19
     - 4.11
     - 4.02
     - 4.21
   * - pass_count
     - 10
     - 10
     - **9, not met**
     - 10
     - 10
     - 10
     - 10
     - 10
   * - t_decide_ns
     - 0.66
     - 0.84
     - **99, not met**
     - 0.51
     - 0.66
     - 0.66
     - 0.94
     - 0.53
   * - residual_mv
     - 3.53
     - 1.50
     - 4.48
     - 5.67
     - 3.07
     - 4.09
     - 0.43
     - 8.75
   * - residual_spread_mv
     - 0.00001
     - 0.0003
     - 0.0003
     - 0.00001
     - 0.00003
     - 0.00005
     - 0.00001
     - 0.0001
   * - offset_uv
     - -0.29
     - -0.45
     - -0.59
     - -0.24
     - -0.62
     - -0.17
     - -0.27
     - 0.02
   * - offset_spread_uv
     - 2.2
     - 4.4
     - 4.2
     - 1.1
     - 5.5
     - 0.7
     - 2.9
     - 1.6
   * - bank_gain
     - 0.9457
     - 0.9449
     - 0.9464
     - 0.9468
     - 0.9513
     - 0.9391
     - 0.9527
     - 0.9397
   * - input_gain
     - 0.9427
     - 0.9420
     - 0.9433
     - 0.9436
     - 0.9488
     - 0.9354
     - 0.9502
     - 0.9359
   * - o2_gain
     - 17.2
     - 15.9
     - 16.7
     - 18.2
     - 16.8
     - 17.5
     - 16.4
     - 17.5
   * - idd_comp_ua
     - 45.3
     - 45.1
     - 46.0
     - 45.5
     - 45.3
     - 45.3
     - 44.3
     - 46.6
   * - ibias_ua
     - 5.11
     - 5.10
     - 5.10
     - 5.12
     - 5.11
     - 5.11
     - 5.09
     - 5.12
   * - itotal_ua
     - 50.4
     - 50.2
     - 51.1
     - 50.6
     - 50.4
     - 50.4
     - 49.4
     - 51.7

Each trial, as vin_uv_K / o2_mv_K / t_decide_ns_K. Every decision (dout_K) is right except the one
marked.

.. list-table::
   :header-rows: 1
   :widths: 6 12 12 12 12 12 12 12 12

   * - K
     - tt
     - ss_1v7_85c
     - ff_1v7_85c
     - ff_1v9_m20c
     - tt_rc_high
     - tt_rc_low
     - ss_cold
     - ff_hot
   * - 0
     - 473078 / 768.7 / 0.45
     - 471860 / 821.8 / 0.59
     - 473076 / 848.6 / 0.43
     - 474070 / 733.9 / 0.36
     - 475944 / 758.6 / 0.45
     - 469661 / 778.8 / 0.45
     - 475776 / 672.9 / 0.58
     - 469912 / 887.0 / 0.38
   * - 1
     - -230 / 4.16 / 0.66
     - -231 / 3.93 / 0.84
     - -384 / 10.68 / 0.59
     - -230 / 4.34 / 0.51
     - -232 / 4.19 / 0.66
     - -229 / 4.11 / 0.66
     - -232 / 4.03 / 0.94
     - -229 / 4.21 / 0.53
   * - 2
     - 920 / 16.60 / 0.61
     - 919 / 15.64 / 0.77
     - 767 / 9.89 / 0.59
     - 921 / 17.28 / 0.48
     - 926 / 16.81 / 0.61
     - 913 / 16.36 / 0.61
     - 928 / 16.11 / 0.79
     - 913 / 16.57 / 0.51
   * - 3
     - -475919 / 757.8 / 0.46
     - -475035 / 818.3 / 0.59
     - -473886 / 833.3 / 0.43
     - -476511 / 706.6 / 0.36
     - -478469 / 745.8 / 0.46
     - -472880 / 769.6 / 0.46
     - -480966 / 671.6 / 0.60
     - -470811 / 853.6 / 0.39
   * - 4
     - 230 / 4.17 / 0.65
     - 229 / 3.91 / 0.83
     - 76 / 2.34 / 0.63
     - 231 / 4.39 / 0.50
     - 232 / 4.20 / 0.65
     - 228 / 4.11 / 0.65
     - 232 / 4.02 / 0.91
     - 228 / 4.25 / 0.53
   * - 5
     - -920 / 16.59 / 0.62
     - -921 / 15.66 / 0.78
     - -1075 / 18.23 / 0.58
     - -921 / 17.23 / 0.48
     - -926 / 16.80 / 0.62
     - -913 / 16.35 / 0.62
     - -928 / 16.12 / 0.81
     - -914 / 16.53 / 0.51
   * - 6
     - 473078 / 758.3 / 0.45
     - 471859 / 818.9 / 0.58
     - 472922 / 833.6 / 0.43
     - 474072 / 707.1 / 0.36
     - 475944 / 746.3 / 0.45
     - 469661 / 770.1 / 0.45
     - 475776 / 671.9 / 0.58
     - 469911 / 854.1 / 0.38
   * - 7
     - -921 / 16.60 / 0.62
     - -922 / 15.67 / 0.79
     - -1229 / 24.61 / 0.57
     - -922 / 17.24 / 0.48
     - -927 / 16.78 / 0.62
     - -914 / 16.37 / 0.62
     - -928 / 16.11 / 0.81
     - -915 / 16.59 / 0.52
   * - 8
     - 230 / 4.16 / 0.65
     - 228 / 3.90 / 0.83
     - **-77 / -4.05 / 99, decided low**
     - 230 / 4.37 / 0.50
     - 232 / 4.21 / 0.65
     - 228 / 4.10 / 0.65
     - 232 / 4.02 / 0.91
     - 228 / 4.19 / 0.53
   * - 9
     - -230 / 4.18 / 0.66
     - -232 / 4.01 / 0.83
     - -538 / 12.35 / 99
     - -230 / 4.30 / 0.51
     - -232 / 4.30 / 0.66
     - -228 / 4.10 / 0.66
     - -232 / 4.08 / 0.94
     - -229 / 4.15 / 0.53

At every corner but ff_1v7_85c, the quarter-LSB trials right after a full-scale trial (1 and 4) give
the pre2 output of the quarter-LSB trials that follow small ones (8 and 9) within 0.11 mV, so no
memory of the overload is left 60 ns after the DAC step.

dac_settle
~~~~~~~~~~

Made by ``signoff sim benches/crossings.toml dac_settle --corner CORNER --samples 0 -j 1
--schematic`` at the crossings, and by the same command without ``--samples 0 --schematic`` at tt.
sar_drv, sar_sample and sar_cdac have no layout, so both commands simulate the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 12 12 6

   * - Figure
     - tt
     - ss_1v7_85c
     - ff_1v7_85c
     - ff_1v9_m20c
     - tt_rc_high
     - tt_rc_low
     - Met
   * - sample_err_b7_lsb
     - 0
     - 0.0000
     - -0.0002
     - 0
     - 0
     - 0
     - no limit
   * - sample_err_b0_lsb
     - 0
     - 0.0000
     - -0.0002
     - 0
     - 0
     - 0
     - no limit
   * - top_gain
     - 0.9792
     - 0.9787
     - 0.9794
     - 0.9796
     - 0.9827
     - 0.9748
     - no limit
   * - settle_worst_lsb
     - 0
     - 0
     - 0.0010
     - 0
     - 0
     - 0
     - yes
   * - avdd_avg_ua
     - 1.65
     - 1.61
     - 3.31
     - 1.74
     - 1.65
     - 1.65
     - yes
   * - bbm_overlap_v
     - 0.020
     - 0.020
     - 0.022
     - 0.035
     - 0.020
     - 0.020
     - yes
   * - pair_skew_ns
     - 0.031
     - 0.044
     - 0.029
     - 0.028
     - 0.031
     - 0.031
     - no limit

Every settle_cN_lsb reads 0 except at ff_1v7_85c, where settle_c11_lsb reads 0.0002 and
settle_c27_lsb and settle_c31_lsb read 0.0010. A 0 means that the two samples of the top plate
agree to every printed digit. The sampling figures are taken at the instant azi opens, after the
bank has tracked a steady level for 160 ns, so they show the tracking error and not the charge
that the opening edges inject.

branch and noise
~~~~~~~~~~~~~~~~

Made by ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --schematic``.
With ``--samples 0`` the branch bench runs once without mismatch, so diff_mv shows only the
systematic difference between the branches. The noise row of the project configuration sets 85 C,
so the noise bench runs at 85 C at every crossing, with the crossing's process, supply and
passives.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 12 18

   * - Figure
     - ss_1v7_85c
     - ff_1v7_85c
     - ff_1v9_m20c
     - tt_rc_high
     - tt_rc_low
     - Limit, met
   * - branch.diff_mv
     - 0.0004
     - -0.0006
     - 0.0077
     - 0.0063
     - 0.0009
     - +-2 mV, yes
   * - branch.vn_a
     - 1.013465
     - 1.012134
     - 1.011273
     - 1.012811
     - 1.011791
     - no limit
   * - branch.vn_b
     - 1.013465
     - 1.012135
     - 1.011266
     - 1.012804
     - 1.011790
     - no limit
   * - noise.noise_uv (estimate)
     - 194.1
     - 185.8
     - 181.8
     - 173.5
     - 203.3
     - 350 uV, yes (stretch 250 uV, yes)
   * - noise.noise_cmp_uv
     - 123.5
     - 118.4
     - 116.1
     - 111.1
     - 129.5
     - no limit
   * - noise.noise_az_uv
     - 121.6
     - 114.2
     - 110.1
     - 106.9
     - 124.3
     - no limit
   * - noise.noise_store_uv
     - 52.7
     - 51.4
     - 50.8
     - 48.2
     - 55.9
     - no limit
   * - noise.noise_latch_uv
     - 12.3
     - 11.8
     - 11.5
     - 11.7
     - 12.1
     - no limit
   * - noise.noise_bank_uv
     - 47.7
     - 47.6
     - 47.6
     - 43.2
     - 52.9
     - no limit
   * - noise.noise_branch_uv
     - 48.2
     - 48.1
     - 48.1
     - 43.7
     - 53.4
     - no limit
   * - noise.noise_vn_uv
     - 11.3
     - 11.1
     - 11.1
     - 9.2
     - 13.8
     - no limit
   * - noise.noise_bottom_uv
     - 3.5
     - 3.3
     - 3.2
     - 2.7
     - 4.1
     - no limit
   * - noise.bank_gain
     - 0.9477
     - 0.9489
     - 0.9488
     - 0.9565
     - 0.9374
     - no limit
   * - noise.branch_gain
     - 0.9494
     - 0.9508
     - 0.9507
     - 0.9585
     - 0.9386
     - no limit
   * - noise.gain_mismatch_pct
     - 0.18
     - 0.19
     - 0.20
     - 0.20
     - 0.13
     - 0.5 %, yes
   * - noise.pre1_gain
     - 4.32
     - 4.42
     - 4.47
     - 4.40
     - 4.39
     - no limit
   * - noise.pre12_gain
     - 17.0
     - 17.8
     - 18.2
     - 17.7
     - 17.5
     - no limit

The noise is an estimate from .noise in the comparing and auto-zero states plus kT/C, not a
transient noise run. The noise deck prints its node capacitances as well, which stay in its logs.

logic_smoke
~~~~~~~~~~~

Made by ``signoff sim benches/crossings.toml logic_smoke --corner tt -j 1``. Every figure is the
expected one: azs_to_azi_ns and azi_to_samp_ns 20, row_period_us 1.1, code_row2 and code_row3
682, valid_row1 0 and valid_row2 1, branch_row2 1 and branch_row3 0.

Cases not met
-------------

comp_decision at ff_1v7_85c
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Trial 8 (+0.25 LSB) was decided low, so pass_count reads 9, and t_decide_ns reads 99 because dout
did not move in trials 8 and 9. margin_mv stays positive only because trial 4 reached the
comparator at +76 uV instead of +230 uV.

The trial inputs drift because vp leaks while a positive full-scale trial holds it at 1.47 V. The
input falls by about 154 uV (0.16 LSB) during trial 0 and again during trial 6, and the negative
full-scale trial 3 leaves it where it was. vn follows the calibration runs. The leak is about 4 nA,
which lowers vp (about 2.1 pF in this bench) by 155 uV in one 80 ns trial. A separate ngspice operating point of
the devices on vp at ff, 85 C and 1.7 V, with vp at 1.472 V and vcm at 1.0 V, gives 2.4 nA through
the azi pfet (xaipp) and 1.6 nA through the idle rc copy on vp (xmoffp), both low-Vt pfets whose
gates sit at avdd, only 0.23 V above vp. At 1.9 V the same devices carry 20 pA, which is why ff_hot
and ff_1v9_m20c are clean.

In a conversion only the first coarse trial lifts vp that far, for codes near the top of the
range, so the loss is at most about 0.16 LSB a row at this crossing. The circuit is left as it is,
and the case is listed here.

Not run
-------

- The ramp at ss_1v7_85c (``make crossings-ramp``, about 20 minutes) was not run for this page. It
  is to run on the drawn core.
- logic_smoke runs at tt only, because the logic has no process corner.
- The noise bench ran at 85 C at every crossing, as its row requires, so ff_1v9_m20c and the
  passive corners give the noise at 85 C and not at their own temperature.

Run times
---------

One thread a run, with the other work on the machine running beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Run time
   * - branch
     - 6 to 7 s a corner
   * - noise
     - 3 to 6 s a corner
   * - dac_settle
     - 33 to 53 s a corner, 36 s at tt
   * - comp_decision
     - 65 to 87 s a corner, 73 s at tt (three transients)
   * - logic_smoke
     - 30 s at tt
   * - the block runs of ``make crossings``
     - about 11 minutes for the 20 runs, estimated as the sum of the runs above
