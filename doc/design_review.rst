Design review
=============

The plan was read for faults three times before any circuit was drawn. Each reading took the
specification and the plan alone, hunted one kind of fault (ordinary operation, limits and mode
changes, budgets) and worked concrete cases by calculation, with no simulation run. They gave R1 to
R8. A later reading of the plan and the specification gave R9. The plan as changed by the first
circuit (the row schedule in cycles, the frame-gap rule, the rc copies on vp, the switch devices and
the benches) was read again against the schematic results of that circuit, which gave R10 to R15.
R16 to R24 come from the landed column: its netlists were read, the ramp's waveforms at tt were
examined switch line by switch line, CI was run in a fresh clone, and further stimuli were run at the
three corners and four crossings. R25 to R29 come from one more reading of the plan as changed by the
drawn core, with the specification, the changed files and short decks of under a minute each, but
no ramp, DRC or LVS run. R31 to R35 come from a reading of the plan as changed by the model, the
logic bench, the flow and the idle branch's new rz timing, with the specification, those files, short
logic runs and short decks. R36 to R41 come from a reading of the plan's 0.9 us row and column strip
at commit 715bdd0, with further stimuli on the extracted core at the three corners and at ff, 1.7 V,
85 C. R42 to R45 come from a reading of the plan and of the change that built the 0.9 us row, with
short logic runs, block decks at ss_cold and ss 1.7 V 85 C, and two ramps at tt. R46 comes from a
reading of the landed column at commit 415ccb8, with CI and the first command run in fresh clones.
R47 to R53 come from a reading of the plan as changed by the drawn bank, sampling switches and
drivers, with the specification, the leaves' scripts, netlists, benches and configurations, DRC,
LVS and extraction of the leaves, the leaves' benches at the three corners, the noise and model
benches, and mutated copies of the sampling switches, but no ramp. Each finding is listed with the case that fails, its severity, the fix and
the test or run that covers it. A finding whose part is not built yet names the part, and the part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The storage clamps opened after azi, so the comparator stored vn while the serving branch's
       bottom plate floated and vn was only 0.11 to 0.19 pF. azi's charge and kT/C grew twelvefold
       when rh drove the plate, 3 to 6 LSB of offset and about 200 uV of noise at 85 C.
     - serious
     - sar_ctrl releases azs, then azi, then samp, one clock edge apart (cycles 8, 9 and 10).
     - The logic bench (``logic.failures``) checks the order and the spacing on every row. The ramp at tt holds
       ``code_err_lsb`` (2.8 LSB) and prints ``vn_fit_mv``, the spread of vn about a straight line in
       the reset level, which a stored residue would raise (0.006 mV at tt, schematic, in the run
       named in the README). The noise deck takes kT/C on vn at the
       capacitance it has when azi opens and refers the charge to the capacitance it has once rh
       drives the plate.
   * - R2
     - A model fed only the comparator's own offset misses the 2 to 3 LSB that the branch sequence
       adds, and the +-1 LSB agreement at every corner.
     - major
     - The model takes each branch's offset from a threshold search on sar_core with the bank,
       running the real sequence at the same corner, and carries (1 - kr/k)(vr4 - Vrst).
     - The model bench finds Vos(A) and Vos(B) in one transient of sar_core with the bank at each
       corner and sample (``model.vos_a_mv``, ``model.vos_b_mv``), and the ramp's ``model_err_lsb``
       compares the model with the transistors at every corner.
   * - R3
     - With the model's noise on, 24 conversions over three corners differ by two codes somewhere
       with 71 % probability.
     - major
     - The ramp runs the model with its noise off, and 0.5 LSB of systematic error is budgeted.
     - The ramp's ``model_err_lsb`` (``model_agree``) at the three corners.
   * - R4
     - An inverter in series with dout turns cmp into not dout, and Vrst 1.40 V with Vsig 0.85 V
       converts to 0 instead of 563.
     - major
     - sar_ctrl keeps the trial bit when cmp is high. The adc_bridge reads dout itself and the kit
       inverter on dout is a load only.
     - The ramp's ``code_err_lsb`` at tt, and the logic bench's codes through the model, which an
       inverted cmp turns wrong.
   * - R5
     - vn inside sar_core has no label, so the branch bench finds no node on the extracted core.
     - minor
     - vn is a port of sar_core and will be labelled in its layout.
     - vn is labelled on met2 in the top cell of the drawn core, LVS matches it, and the branch and
       noise decks probe ``v(vn)`` on the extracted core (``signoff run signoff/sar_core.toml``).
   * - R6
     - A noise estimate of the comparing state plus kT/C misses pre1's auto-zero noise held on the
       storage caps, about 175 uV printed against 225 uV.
     - minor
     - The noise deck adds pre1's auto-zero output noise on the storage caps, referred back by
       pre1's gain, and takes each kT/C at the node's capacitance at its sampling instant.
     - The noise deck, which prints each term.
   * - R7
     - At 0.9 us (3 cycles a decision) the inputs are ready after the last rising edge of the slot.
     - minor (stretch)
     - At 0.9 us the latch fires on the falling clock edge.
     - The logic bench checks that latch rises only at the falling edge in each decision's last cycle,
       and comp_decision decides all ten trials right on that timing at every corner and crossing.
       row_period_stretch reads 0.9 us at the three corners.
   * - R8
     - ss at 1.7 V and 85 C is no CI corner, and the tap switches reach 1.45 times their ss_cold
       resistance there.
     - minor
     - The fine-decision budget holds at that crossing too, and the ramp runs there once before the
       corners are closed.
     - The ramp ran once at ss, 1.7 V, 85 C on the extracted core (``make crossings-ramp``): code
       error 1.2 LSB, fit error 0.62 LSB, row period 1.1 us. The block benches ran at every crossing.
       The figures are in ``doc/crossings.rst``.
   * - R9
     - A sensor pauses between frames. The idle branch then holds the last row's PGA level, the
       next frame's first reset level is never sampled, and the first row after the pause converts
       41 LSB wrong with valid high.
     - major
     - sar_ctrl flags invalid the first row that starts more than ``FRAME_GAP`` cycles (8) after the
       previous row's scheduled end, and each frame starts with a priming row whose code is
       discarded.
     - The logic bench runs rows with and without a gap and checks valid on each.
   * - R10
     - The ramp takes 22 to 23 minutes of one thread at each corner (schematic, tt, ss_cold and
       ff_hot), 2.3 times its 10 minute budget, and sets the critical path of CI.
     - major
     - Not fixed in the first circuit. On the extracted core the ramp takes 8 to 10 minutes of one
       thread a corner: 485 to 544 s in the CI run named in the README, and 559 to 611 s in an
       earlier one where the branch samples shared the cores, so the tt ramp then ran 11 s over the
       10-minute budget.
     - The ramp's own run time, printed by signoff.
   * - R11
     - The noise deck referred pre1's auto-zero noise, the storage-cap kT/C and the latch term to vp
       rather than to the converter input, reading about 4 % low.
     - minor
     - Those three terms are divided by the bank gain k as well.
     - The noise deck.
   * - R12
     - The ramp read vn at cycle 13.5, during the first coarse trial, where vp sits up to 0.46 V away
       and pre1 couples about 1.5 mV back onto vn, so ``vn_fit_mv`` showed coupling and not branch gain.
     - minor
     - vn is read in the last decision (cycle 42.0 of the 45-cycle row), where vp is within a few
       LSB of vn.
     - The ramp's ``vn_fit_mv``.
   * - R13
     - A frame whose first row follows the previous frame within 8 spare cycles is not flagged.
     - none
     - No fault: without a pause the PGA presents the first reset level during the previous row, as
       in any row, so the sample is not stale. The README states when a priming row is needed.
     - The logic bench's row spacings of 46 and 53 cycles, which stay valid.
   * - R14
     - sar_ctrl cannot run the 0.9 us schedule, because its latch comes only from a rising edge.
     - minor (stretch)
     - sar_ctrl fires the latch on the falling edge, with R7.
     - ``logic_bench`` and ``row_period_stretch``.
   * - R15
     - The code error at ff_hot is 6.3 LSB against the 6 LSB budget (limit 16 LSB), and the spread
       over corners is 5.8 LSB. The nfet dummies of the azi switches are gated one inverter earlier
       than the main nfets, so their charge cancellation is incomplete.
     - minor
     - The nfet dummies are gated by azi_d, one inverter after azi_t (R16).
     - The ramp's ``code_err_lsb`` and ``code_offset_lsb`` at every corner.
   * - R16
     - Opening azi stepped vp by +1.3 mV on 2.3 pF and vn by -9.6 mV on 0.30 pF (ramp at tt). Once rh
       drove the branch plate, about +2.5 mV stayed between the inputs, a mean code offset of
       +2.6 LSB at tt, -0.1 at ss_cold and +5.7 at ff_hot.
     - major (margin)
     - The azi nfet dummies are gated by azi_d, one inverter after azi_t, so each closes only
       once its node floats. On the extracted core the dummy widths were then tried at the three
       corners (ramp, mean code offset at tt, ss_cold and ff_hot). With the first comparator layout:
       as drawn -3.1, -4.7 and -1.5 LSB; vp's nfet dummy at 8.6 um -1.3 LSB at tt; vp's pfet dummy
       at 4 um -1.7 LSB at tt; both -0.2, -3.3 and +2.7 LSB. With the comparator's couplings balanced
       (R30): as drawn +2.6, +0.1 and +4.6 LSB; vp's nfet dummy at 8.6 um +3.9, +1.1 and +6.7; both
       +5.2, +1.7 and +8.7; vp's pfet dummy at 8 um +1.1, -0.5 and +2.2, at 9.5 um +0.2, -1.2 and
       +0.7 but k and kr then 0.63 to 0.86 % apart, because the wider dummy loads vp; vn's nfet
       dummy at 8.6 um +0.7, -1.1 and +1.7; at 10 um -0.1, -1.5 and +0.6 LSB with k and kr 0.21 %
       apart, which is kept. Every dummy trim scales with gate overdrive, so the spread between
       ss_cold and ff_hot, about 2 LSB, is left.
     - The ramp prints ``code_offset_lsb`` at every corner on the extracted core.
   * - R17
     - After a -231 mV trial the comparator needed 30 ns from the DAC step to give +0.57 mV the right
       sign at tt, and held +10 mV at the latch.
     - minor (margin)
     - comp_decision runs the comparator through the real branches and prints ``margin_mv``, pre2's
       output at the latch for +-0.25 LSB trials that follow a full-scale trial of the other sign.
     - comp_decision on the extracted core (``doc/crossings.rst``): margin_mv 3.34, 3.65 and 3.26 mV
       at tt, ss_cold and ff_hot, and positive at every crossing but ff, 1.7 V, 85 C, where two low-Vt
       pfets on vp leak during a full-scale trial and it reads -3.0 mV. That case stands in
       ``signoff/pending``.
   * - R18
     - dac_settle, comp_decision and logic_smoke loaded the kit from a fixed path at tt, and
       comp_decision stood an ideal switch in for the branch's rh switch.
     - major
     - The three benches are plain decks that ``signoff sim`` runs at any corner, listed in
       ``benches/crossings.toml`` with the crossing corners, outside ``signoff/``. comp_decision places
       sar_core with both real branches.
     - ``make crossings``.
   * - R19
     - The noise deck probed nodes inside sar_core through sar_column, which do not exist on the
       extracted core, so the met noise row would fail at every corner.
     - serious
     - The noise deck places sar_drv, sar_sample, sar_cdac and sar_core itself.
     - The noise row on the extracted core at every corner.
   * - R20
     - The storage-cap fault patched only sar_comp's schematic, which no simulation reaches once the
       core is drawn.
     - serious
     - The fault patches the layout script and the schematic together, with ``build = "make
       layout"``.
     - The faults check of ``signoff/daubranch_sar.toml`` (see R27).
   * - R21
     - A model ramp from code 0 to 1023 loses T1023 with an offset of -0.3 LSB and T1 with +1 LSB.
     - major
     - The model's input runs from -20 mV to 1.02 V, and the bench fails when an end transition is
       missing.
     - ``tests/test_model.py`` (a missing T1 or T1023 fails), and ``model_dnl``, ``model_inl`` and
       ``model_missing`` at ss_cold over 10 samples.
   * - R22
     - With noise off, 8 steps an LSB put every transition on a 0.125 LSB grid, so every sample
       prints the same DNL and INL.
     - major
     - Every transition is solved in the model by bisection to a final interval of 1/123 LSB.
     - ``tests/test_model.py`` (ideal parameters give every transition within 1/64 LSB), and the
       spread of ``model.dnl_lsb`` over the samples at ss_cold.
   * - R23
     - Separate decks of one sample draw different mismatch, and a bisection of whole rows costs
       about 21 rows a sample.
     - major
     - One ngspice run a sample holds the AC runs and one transient. Each branch's offset comes from
       nine decisions of one row, the vr2 tap under every plate moved after each latch by a
       bisection, to 1/16 LSB.
     - ``model.characterise_s`` (23 to 40 s a sample on one thread) and the bank fault, caught by
       ``model_dnl``.
   * - R24
     - A redundant via left out of the layout changes neither LVS nor a capacitance-only extraction.
     - minor
     - The layout fault sends branch B's gate straps onto branch A's tracks, which opens B's switch
       ports.
     - The faults check of ``signoff/sar_core.toml``, caught by LVS.
   * - R25
     - The branch deck read B in the second row, whose idle branch A had served the first row with
       no sampled reset level. The 2.25 fF from A's top plate to vn through rc coupled A's step at rz
       onto vn, and the extracted core read 0.29 mV between the branches without mismatch, against
       about 0.01 mV of its own.
     - major
     - The deck reads A in the third row and B in the fourth, both after a served row of the other
       branch.
     - ``branch_core`` in ``signoff/sar_core.toml`` and ``branch_diff`` in the column.
   * - R26
     - sar_ctrl closed the idle branch's rz at cycle 13, one cycle before the first coarse latch, so
       vn stepped by about 0.7e-3 times the idle top plate's distance from vcm. In the extracted ramp
       at tt the first valid row, whose idle branch served the flagged row, sat 0.9 LSB off the
       others. After a frame gap the estimate was up to 0.9 LSB on the first valid row, which a model
       taking steady-state offsets does not carry.
     - minor
     - The idle rz closes at cycle 1, while azi holds vn, and only rs waits for the PGA's reset level
       at cycle 13. On the extracted core at tt the first valid row no longer steps. A transient of
       0.17 mV remains at the first coarse latch from the idle bottom plate's step when rs closes, and
       is gone by the second.
     - The logic bench checks that the idle rz closes before azi opens. The ramp's first valid row
       (``code_row1``) and ``model_err_lsb``.
   * - R27
     - The comparator's layout script drew its MIM capacitors with Magic's generator, which raises w
       and l to 2 um. The storage-cap fault then drew 2 x 2 um caps, the extracted core read 282 uV at
       tt, and the noise row did not catch it.
     - major
     - The comparator's capacitors are painted as the generator draws them, at their own size. The
       fault reads 399 uV at tt.
     - The faults check of ``signoff/daubranch_sar.toml``.
   * - R28
     - Every reset level of one branch lay above vr4 and every one of the other below it, so a 1 mV
       offset between the branches fitted as a 3.5 % error in kr and left a 0.31 mV residual.
     - minor
     - The ramp gives each branch reset levels on both sides of vr4.
     - The ramp's ``vn_fit_mv`` and ``fit_err_lsb``.
   * - R29
     - On the extracted core the mean code offset read -3.1 LSB at tt and -4.7 LSB at ss_cold,
       outside the +-2 LSB aim of R16, and the azi_d change had only been run on a netlist with no
       wire loads.
     - minor (margin)
     - The dummy widths were tried on the extracted core at the three corners (R16).
     - The ramp's ``code_offset_lsb``.
   * - R30
     - On the extracted core comp_decision at tt decided trials of +1, +0.25 and +0.25 LSB low, with
       pre2's output at +14.3, +2.9 and +2.8 mV at the latch. In the comparator's layout clk_b coupled
       0.94 fF onto o2n and none onto o2p, and 3.88 fF onto outb against 1.16 fF onto outa, so every
       decision kicked o2 by about 14 mV.
     - major
     - The mirrored nets of the comparator share track levels and cross at its axis, and every
       net that switches during a decision has a mirrored twin trunk. clk_b now couples 0.284 and
       0.290 fF onto o2p and o2n. comp_decision decides all ten trials right at tt, ss_cold and
       ff_hot, with margin_mv 3.47, 3.66 and 3.38 mV.
     - comp_decision at tt, ss_cold and ff_hot on the extracted core.
   * - R31
     - The logic bench took its expected schedule and frame gap from sar_ctrl's own parameters, so a
       sar_ctrl with the idle rz back at cycle 13 (R26), or with FRAME_GAP at 200 cycles, passed with
       no failure. After a pause of 4 us such a design would flag a stale row valid and about 41 LSB
       off (R9).
     - major
     - The bench holds the schedule and the frame gap as its own numbers and checks the lines cycle
       by cycle against them. It also checks that the idle rz closes before azi opens and that each
       latch comes at least three cycles after its trial, and the PGA moves during a long pause so
       that a stale sample converts wrongly.
     - ``logic_bench``, and the azi-before-azs fault. Mutants of sar_ctrl with the idle rz at cycle 13
       or 10, FRAME_GAP of 0, 9 or 200, or 2 or 3 cycles a decision gave 2 to 464 failures, run once
       by hand.
   * - R32
     - After R26 the comp_decision deck and its notes still closed B's rz at cycle 13, and the branch
       deck gave the old reason for skipping its second row.
     - minor
     - comp_decision follows the new schedule, and reads margin_mv 3.34 mV at tt as before. The
       branch deck's comment gives the reason that holds, the idle bottom plate's step when rs closes.
     - comp_decision at tt, run by hand.
   * - R33
     - The model's comment said a tap select that is not one-hot leaves the plates on the lowest
       selected tap, while its decode takes the highest.
     - minor
     - The comment now says the highest.
     - None needed, the decode is unchanged.
   * - R34
     - The characterisation's log carries "Too many iterations without convergence" at the first stop
       of its transient, which no check explained.
     - minor
     - ngspice prints that message for the first interruption by ``stop when`` and "pause requested"
       for the later ones. Each decision prints the time at which it was read, and a run whose reads
       came late or are missing is refused.
     - ``tests/test_model.py`` (a search whose reads stopped early fails).
   * - R35
     - A model sample took 64 to 145 s in early versions of the characterisation, and the ramp, which
       runs the same characterisation, would pass its 10 minute budget.
     - minor
     - The deck shares the buffers of the lines that never move and uses KLU with bypass, which left
       every decision unchanged. A sample takes 23 to 40 s alone on one thread, and the ramp at tt
       took 9.5 minutes with 26 s of characterisation.
     - ``model.characterise_s``, and the ramp's run time in the CI run named in the README.
   * - R36
     - At ff, 1.7 V, 85 C comp_decision decided 8 of 10 trials, margin -3.0 mV, because the off
       low-Vt pfets on vp (the azi pfet and the idle rc copy) leaked while the first coarse trial held
       vp near 1.46 V. On the extracted core the leak was 16.5 nA, because the azi pfet was drawn in
       3 um fingers, which the kit models in a bin that leaks four times as much as a 6 um finger.
     - minor
     - The idle rc copy has both ends on vp. The azi pfets and their dummies on vp and vn are drawn in
       6 um fingers with the same width, length and gate area, and the azi switch reads 1.15 kohm at
       vcm at ss_cold (1.22 kohm before). The leak is 2.3 nA and the first coarse trial's droop 73 uV.
     - comp_decision decides all ten trials right at tt, ss_cold, ff_hot and the five crossings, with
       margin_mv 1.71 to 3.48 mV (``signoff sim`` at every corner at f254b87, with the plate moving at the
       drivers' time, R42). The crossing row left
       ``signoff/pending``.
   * - R37
     - Abutment cannot bring the loads of nets that cross a leaf into the leaf's extraction.
     - serious
     - Every crossing net becomes a port of the leaf it crosses, and the ramp runs the flat column.
     - Partly built. The bank, the sampling switches and the drivers are drawn as leaves of the
       strip, and every line that crosses one is a port of it (vin, the 16 branch gate lines, azi,
       azs, latch, dout and the rails), so their LVS matches and the bank's ``bank_coupling`` row
       reads the largest coupling to vp from the extraction (0.034 fF in the CI run at 29edb7a).
       The bank's layout fault, one unit without its top-plate contact, is caught by LVS of the
       bank. The models configuration
       simulates the three leaves' extractions. The flat extraction of the whole column and its
       listing in the models configuration wait for the core in the strip, which stands in
       ``signoff/pending``.
   * - R38
     - Branches side by side with vp along the axis past them give vp 15 to 30 fF that vn lacks.
     - serious
     - The strip holds the branches, then the comparator, then the bank.
     - Not built, as R37.
   * - R39
     - Per-column switching lines running past the branches and the comparator couple several fF onto
       vn.
     - serious
     - Logic at the bottom of the strip, the branch inverter chains in sar_core, shielded lines.
     - Partly built. Past the bank the per-column lines run on met1 under the driven bottom plates,
       with avss shields on met2 under the gaps between plates, and none couples more than 0.034 fF
       to vp (``bank_coupling``). The branch inverter chains are still drawn in sar_drv, so the
       channel carries the 16 gate lines, and the run past the comparator is not drawn. Both wait
       for the core in the strip (``signoff/pending``).
   * - R40
     - Serial configurations with a whole-column extraction and a second transient reach about 50
       minutes of CI.
     - serious
     - One ramp a corner, the configurations side by side with the cores shared out.
     - The Makefile runs the core's and then the leaves' configurations on 2 jobs beside the
       column's. ngspice's trtol, forced to 1 by the XSPICE devices, is set back to 7 with
       ``xtrtol``, with KLU and bypass, a 5 ns step cap and digital clock sources. With the core
       alone extracted the ramp's transient took 117 to 126 s a corner and ``.ci/run`` 10 minutes on
       8 cores at b6ebb63. With the leaves extracted too it took 196 to 217 s a corner and
       ``.ci/run`` 13 minutes at 7cf6e88, and 235 to 272 s and 15 minutes at 29edb7a.
   * - R41
     - A 45-cycle row with S of 6 cycles opens azi 140 ns after the PGA's step and leaves 0.53 LSB of
       sampling error.
     - minor
     - azi still opens at cycle 9. The coarse decisions take 4 cycles and the fine ones 3, and the
       latch fires on the falling edge in the last cycle of each.
     - The logic bench holds its own copy of the schedule (azi at cycle 9, the decision ends 15, 19,
       22 to 43, the latch in each decision's last half cycle). Mutants with the 55-cycle row, a
       rising-edge latch or rs off after the row's end gave 1325, 465 and 691 failures, run once by
       hand. row_period_stretch reads 0.9 us at the three corners.
   * - R42
     - The SDC let the switch lines leave 6 ns after the edge, from the 60 ns decision of the 55-cycle
       row. With the driver's 3 ns and a DAC that takes its 12 ns budget after that, the +0.25 LSB
       trial after a -512 LSB one was decided wrong at ss, 1.7 V, 85 C (margin -2.32 mV). comp_decision
       stepped its plate at the edge and so did not show it.
     - minor
     - The switch lines must leave within 2 ns (output delay 18 ns), and comp_decision moves each
       plate 3 ns after its edge. The real drivers and bank settle to 1/4 LSB in 7 to 8 ns.
     - ``flow_setup`` (0.250 ns at ss_100C_1v60 in the CI run at 29edb7a), and comp_decision at every
       corner and crossing (margin 1.71 to 3.48 mV).
   * - R43
     - rst_n's input delay puts its release at the falling edge, where the new register latch_fall
       is clocked, so its recovery was timed with no time at all and passed by 0.088 ns only through
       the cell's negative recovery time. The register's input is low after reset.
     - minor
     - The SDC leaves the recovery of latch_fall from rst_n untimed, with the reason.
     - ``flow_setup`` and ``flow_hold`` (0.250 and 0.248 ns in the CI run at 29edb7a).
   * - R44
     - The ramp's faster settings were said to move vn by under 20 uV. Against the old settings at
       tt, vn moved by 26 to 56 uV and vp - vn at the latch edges by up to 72 uV, more than row 2's
       distance of about 0.05 LSB from its transition.
     - minor
     - The ramp's comment gives 72 uV, and the design notes say that row 2's code is set by numerics.
       No code changed at tt.
     - Two ramps at tt with vp and vn read at every latch edge, run by hand.
   * - R45
     - The datasheet, README, crossings page, this table (R7, R12 to R14) and the pending list still
       described the 55-cycle row and the unmended leak.
     - minor
     - Updated with the CI run at b6ebb63.
     - Reading.
   * - R46
     - In a clone whose path holds a capital letter, ngspice's ``set`` lowered the path to the
       patched Verilator shim, vlnggen compiled the stock shim without a word, ``make rtl`` exited
       0, and every control bit above 31 came back wrong in the ramp.
     - serious
     - The patched copy is named ``./shim`` relative to build/, where vlnggen runs, and defines the
       symbol ``sar_ctrl_shim_wide``. ``make rtl`` fails and removes the library when the symbol is
       missing.
     - ``tests/test_cosim.py`` builds the library under a folder named Projects/DauBranch and reads
       which shim the compiler took, and gives ``make rtl`` a library without the symbol. Both tests
       failed on the earlier Makefile. ``.ci/run`` and ``bash .ci/setup && make`` passed at 7cf6e88
       and 29edb7a, each in a fresh clone whose path holds capitals.
   * - R47
     - The sampling bench took the largest settling time over the plates that crossed its band. A
       plate that never crossed printed -1, which the largest swallowed, so with every sampling gate
       swapped (sg for sg_b) the row read 0 ns and met its limit.
     - serious
     - A plate that never crosses the band, or ends the run outside it, reads the whole run (190 ns,
       over the 180 ns limit). The bench also prints the largest error of all nine plates at azi's
       opening, held by the new row ``sample_error`` (0.25 LSB).
     - ``tests/test_leaf_benches.py`` runs the deck on stand-ins with one open plate and with 100
       kohm switches, and both read 190 ns.
   * - R48
     - The sampling bench stepped the PGA to 0.40 V only, where the nfets carry the plates. At
       ss_cold a plate took 106 ns there but 140 ns at 0.9 V, and with the pfets gated by sg the row
       still passed at 0.40 V (101 ns) while the plates ended 5.8 LSB off at 0.9 V.
     - major
     - ``sample_settle`` and ``sample_error`` run at vsig of 0.4, 0.9, 1.0 and 1.2 V at every corner,
       and the bench places sar_drv, whose open reference gates load every plate.
     - The leaves' configuration at the three corners. No fault with the pfets gated by sg is
       planted, because the circuit faults already planted cover the noise and model rows and the
       bank's layout.
   * - R49
     - The drivers' bench took its settling band from its own measured step, so a plate moved the
       wrong way or to the wrong tap settled just as fast and passed.
     - minor
     - The new row ``drv_step`` holds the top plate's step between -135 and -110 mV (about -123 mV
       expected). A later reading found that a top plate that did not move printed a settling time
       before the edge (-198 ns), which met the 15 ns limit. A plate whose last crossing of the band
       lies before the edge, or that never crosses it, now reads the whole trial (58 ns).
     - ``tests/test_leaf_benches.py`` runs stand-ins whose plate moves to vr4 or vr1 and reads the
       step's sign and size, and a stand-in whose plate does not move, which reads 58 ns. That test
       failed on the earlier deck.
   * - R50
     - ``bank_weights`` gave a quarter of the model's 0.3 LSB DNL budget as its reason but allowed 0.25
       LSB, which would pass a b7 off by a quarter unit and a 0.5 LSB step at code 127 of every coarse
       segment.
     - minor
     - The limit is 0.075 LSB, as its reason says.
     - ``bank_weights`` at the three corners (0.0105 LSB at most in the CI run at 29edb7a). The
       bank-unit fault read 0.47 LSB on this row in a run by hand.
   * - R51
     - With the three leaves extracted a model sample takes about 77 s on one thread against the
       plan's 60 s, and the ramp's transient about 270 to 300 s against 117 to 126 s. The drivers'
       extraction alone holds about 2,960 capacitors.
     - minor
     - None in the circuit. The CI time is measured again, against its 30 minutes.
     - ``.ci/run`` took 13 minutes on 8 cores at 7cf6e88 and 15 minutes at 29edb7a, and the ramp's
       transient 196 to 217 s and 235 to 272 s a corner.
   * - R52
     - With the leaves extracted the ramp's mean code offset read +1.8 LSB at tt and +3.3 LSB at
       ff_hot, past the +-2 LSB aim of R16, and model_agree read 1 LSB at tt and ff_hot, at its limit.
     - major (margin)
     - azi and azs coupled 2.3 fF each to the bank's plates and azi ran beside rcb_b, so azi's edge
       at the sampling instant reached the sampled charge through the plates and vn through the rc
       gate. An avss sheet on met2 now covers the channel under the bank, and azi runs between azs
       and latch. Most of the rest follows the plates' capacitance to the supplies, whose mechanism
       was not found (design notes, Column strip leaves).
     - The ramp at the three corners: mean offset +0.55, -1.45 and +1.93 LSB, model_agree 0, 0 and
       1 LSB at tt, ss_cold and ff_hot, in runs by hand and again in the CI runs at 7cf6e88 and 29edb7a.
   * - R53
     - latch and dout run side by side in the channel for the whole strip and couple about 33 fF
       (18.5 fF in the bank, 14.8 fF in the drivers), and the latch moves on the clock edge near which
       sar_ctrl reads dout.
     - minor
     - None yet. The ramp simulates these couplings in the extractions, and its codes are right at the
       three corners. The channel's order is to be looked at again with the core in the strip.
     - The ramp at the three corners.
