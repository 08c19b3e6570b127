Corner crossings
================

CI signs the column off at three corners: tt, ss_cold (ss, 1.7 V, -20 C, passives high) and
ff_hot (ff, 1.9 V, 85 C, passives low). The specification's ranges allow other combinations, and
before the corners count as closed each block's shortest bench is run once at the crossings below.
A case that misses is either mended and kept as a row, or listed on this page.

The crossings are configured in ``benches/crossings.toml``, which includes
``signoff/daubranch_sar.toml`` and adds the five corners and the three block benches. It lies
outside ``signoff/``, so CI never runs it.

Every figure on this page was taken before the bank, the sampling switches and the drivers were
drawn, with the core alone extracted. The crossings were not run again with the leaves extracted,
and the leaves' own benches (bank, sample, drv) have run at tt, ss_cold and ff_hot only.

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

The dac_settle, comp_decision and branch decks follow sar_ctrl's 45-cycle row of 0.9 us. Cycle 0
starts the row, samp, azs and azi are on from cycle 0 and open at cycles 10, 8 and 9, and conv and
the serving branch's rh are on from cycle 11 to cycle 43. The two coarse decisions take four cycles
and the eight fine ones three, so the decisions end at cycles 15, 19, 22, 25, 28, 31, 34, 37, 40 and
43. The latch is high from the falling clock edge in the last cycle of a decision to the rising edge
that ends it.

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
   * - settle_c11_lsb .. settle_c40_lsb, settle_worst_lsb
     - top plate 15 ns after each trial edge against its value 2 ns before the next edge, in LSB at
       the top plate
     - 0.25 LSB (the DAC's share of the fine decision at 0.9 us, after the driver's 3 ns)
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

sar_core is placed with branch A serving. The bench starts in cycle 40 of the row in which A
sampled the reset level (1.40 V) and B served. A's rz opens at cycle 43 and its rs at cycle 44, and
B's rc and rh open at cycle 43. The serving row then follows sar_ctrl's schedule: A's rc from cycle
0 to 43, azs and azi open at cycles 8 and 9, A's rh from cycle 11 to 43, B's rz from cycle 1 to 43
and its rs from cycle 13 to 44, and the latch high from cycle 14.5 to 15, 18.5 to 19, 21.5 to 22 and
so on to 42.5 to 43. Each line passes a kit buffer, the complement of a pair through its own. One
MIM plate of 31 x 31 um stands in for the bank on vp and is driven through 200 ohm. dout drives a
kit inverter, its load in the column.

The bench runs three transients. The first holds the plate at vsig and reads the residual vp - vn
at each latch edge, which the release and rh leave on the inputs. A 10 mV probe step on the plate
from cycle 40.5 to 41.5, inside the last decision, gives the gain from the plate to vp - vn. The
second run takes the residual out of the plate and reads pre2's output at each latch edge. With the
gain from a 1 mV probe step to o2p - o2n, this gives the comparator's threshold in vp - vn. The
third run moves the plate at the start of each decision by the trial below, about that threshold,
and holds it for the decision's cycles. A trial of 1 LSB is 0.977 mV at the converter input, so
the comparator sees it scaled by the bank gain.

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
     - trials decided right, read from dout just before the clock edge that ends the decision
     - 10
   * - t_decide_ns
     - the longest time from the latch's rising edge to dout crossing mid-supply, 99 where dout
       did not move before the clock edge that ends the decision
     - 6 ns (the latch's share of the fine decision at 0.9 us)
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
1 kohm answers 1, 0, 1, 0, ... 5 ns after each latch edge. The logic has no process corner, so the
bench runs at tt only. It starts a row every 45 cycles. In a run by hand at commit 185ee6a
(``signoff sim benches/crossings.toml logic_smoke --corner tt``, 27 s) it printed row_period_us
0.900, azs to azi and azi to samp 20 ns each, latch rising 0.58 ns after the falling clock edge and
high for 10.04 ns, code 682 on the second and third rows, valid 0 and then 1, and branch 1 and then
0. The deck's own bridges were replaced by ``sar_ctrl_lines`` later, which gave the same output in a
run at tt.

The measures that the figures rest on (times, levels and the like) are printed as well. They are
left out of the tables below and stay in each run's log.

Results
-------

Every figure below comes from the extracted sar_core on the 45-cycle schedule, with sar_drv,
sar_sample and sar_cdac as schematics, at commit 0ffe890. The crossings come from one ``make
crossings-blocks`` run. comp_decision at every corner comes from ``signoff sim
benches/crossings.toml comp_decision --corner CORNER --samples 0 -j 1`` at commit f254b87,
which moves each trial's plate 3 ns after its clock edge (the switch lines' and drivers' share),
dac_settle at tt from the
same command, the branch difference from ``signoff run signoff/sar_core.toml`` (no mismatch), and
noise from ``signoff sim signoff/daubranch_sar.toml noise --corner CORNER``. The noise bench runs
at 85 C at every corner, as its row requires.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 12 12 10 10 8

   * - Corner
     - margin_mv (above 0)
     - t_decide_ns (6)
     - pass_count (10)
     - settle_worst_lsb (0.25)
     - bbm_overlap_v (0.7)
     - branch diff_mv (+-0.5)
     - noise_uv (350)
     - k, kr apart (0.5 %)
   * - tt
     - 2.81
     - 2.05
     - 10
     - 0
     - 0.020
     - 0.012
     - 183.0
     - -0.09 %
   * - ss_cold
     - 2.91
     - 3.09
     - 10
     -
     -
     - 0.080
     - 176.0
     - -0.05 %
   * - ff_hot
     - 2.84
     - 1.64
     - 10
     -
     -
     - 0.010
     - 192.5
     - -0.13 %
   * - ss_1v7_85c
     - 1.75
     - 2.68
     - 10
     - 0.0010
     - 0.020
     - -0.002
     - 189.3
     - -0.05 %
   * - ff_1v7_85c
     - 2.75
     - 1.90
     - 10
     - 0.0010
     - 0.022
     - 0.006
     - 181.4
     - -0.08 %
   * - ff_1v9_m20c
     - 3.48
     - 1.60
     - 10
     - 0
     - 0.035
     - 0.027
     - 177.7
     - -0.11 %
   * - tt_rc_high
     - 1.71
     - 2.09
     - 10
     - 0
     - 0.020
     - 0.011
     - 170.0
     - -0.07 %
   * - tt_rc_low
     - 3.20
     - 2.06
     - 10
     - 0
     - 0.020
     - 0.016
     - 198.1
     - -0.10 %

comp_decision draws 52.3 uA (ss_cold) to 55.2 uA (ff_hot) in all, 53.6 uA at tt against the 55 uA
limit there. dac_settle's drivers draw 2.0 uA at tt (limit 10 uA). The top plate settles within
0.002 LSB 15 ns after every trial edge at every corner that ran.

Leakage onto vp
~~~~~~~~~~~~~~~

A positive full-scale trial holds vp near 1.47 V, and every off low-Vt pfet on vp then leaks toward
vcm. The charge does not come back, so the later trials of a row see vp lowered. On the 45-cycle
schedule at commit 325b534, before this change, comp_decision at ff_1v7_85c decided 8 of 10
trials right with a margin of -4.50 mV: trial 1 (-0.25 LSB) read -771 uV about the threshold
instead of the -226 uV it reads at tt, so the 80 ns first coarse trial had lowered vp by 545 uV, or
0.60 LSB.

An operating point of the extracted core at ff_1v7_85c, with vp held at 1.468 V, vn and vcm at
1.0 V and azi off, gives the current that leaves vp:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Device on vp
     - Drawn before
     - Drawn now
     - Leak before, now
   * - azi switch pfet (xaipp), w 12 um, l 0.35 um
     - 4 fingers of 3 um
     - 2 fingers of 6 um
     - 10.1 nA, 2.3 nA
   * - idle rc copy pfet (xmoffp), w 8 um, l 0.35 um
     - far end on vcm
     - far end on vp
     - 6.3 nA, 0
   * - all of vp
     -
     -
     - 16.5 nA, 2.3 nA

A low-Vt pfet finger narrower than about 4 um falls in the kit's narrow bin, which leaks 0.84 nA/um
here against 0.19 nA/um for a 6 um finger. The on-resistance per width is alike in both bins, so
the azi switch at vcm and ss_cold reads 1.15 kohm with its nfet, against 1.22 kohm before. The idle
rc copy only copies the junction and overlap capacitance of the idle rc switch on vn, so both of
its ends now lie on vp and no channel current flows. vn's azi switch and its dummy pfets are drawn
the same way as vp's, so vp and vn keep alike switches.

With the change, trial 1 at ff_1v7_85c reads -298 uV, so the first coarse trial lowers vp by 73 uV
(0.08 LSB at the converter input, within the 0.1 LSB budget), and all ten trials are decided right
with a margin of 2.75 mV. At ff_hot the gates sit 0.43 V above vp at 1.9 V, and the same operating
point gives 0.13 nA before and 0.05 nA now, which is why ff_hot and ff_1v9_m20c were never
affected.

Ramp at ss_1v7_85c
~~~~~~~~~~~~~~~~~~

``make crossings-ramp`` ran once at commit fa7b339, on the extracted core and the 45-cycle row, in
170 s. The eight levels converted to 40, 253, 258, 509, 513, 765, 769 and 989, with code_err_lsb
1.6, fit_err_lsb 0.62, code_offset_lsb -0.83, row_period_us 0.9, idd_ua 55.4 and e_row_pj 85.1. The
first row was flagged and the branches swapped on every row. The model gave 39, 253, 258, 509, 513,
765, 769 and 990, so model_err_lsb read 1 LSB on rows 1 and 8, at the limit of the model_agree row,
which CI holds at tt, ss_cold and ff_hot only. This case is listed under model-charge-spread in
``signoff/pending``.

Run times
---------

One thread a run, at most two runs side by side. ``make crossings-blocks`` took 660 s in all.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Run time
   * - branch
     - 9 to 11 s a corner
   * - noise
     - 6 to 8 s a corner
   * - dac_settle
     - 28 to 32 s a corner
   * - comp_decision
     - 80 to 94 s a corner
