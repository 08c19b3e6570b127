Design review
=============

The plan was read for faults before any circuit was drawn, by working concrete cases through it by
hand. A later reading of the plan and the specification added R9. The plan as changed by the first
circuit (the row schedule in cycles, the frame-gap rule, the rc copies on vp, the switch devices and
the benches) was read again in the same way, using the schematic results of that circuit, and added
R10 to R15. Each finding is listed with the case
that fails, its severity, the fix and the test or run that covers it. A finding whose part is not
built yet names the part, and the part stands in ``signoff/pending``.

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
     - The logic test checks the order and the spacing on every row. The ramp at tt holds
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
     - Not built yet. The model stands in ``signoff/pending`` with this rule in its description.
   * - R3
     - With the model's noise on, 24 conversions over three corners differ by two codes somewhere
       with 71 % probability.
     - major
     - The ramp runs the model with its noise off, and 0.5 LSB of systematic error is budgeted.
     - Not built yet, with the model.
   * - R4
     - An inverter in series with dout turns cmp into not dout, and Vrst 1.40 V with Vsig 0.85 V
       converts to 0 instead of 563.
     - major
     - sar_ctrl keeps the trial bit when cmp is high. The adc_bridge reads dout itself and the kit
       inverter on dout is a load only.
     - The ramp's ``code_err_lsb`` at tt, and the logic test's polarity case.
   * - R5
     - vn inside sar_core has no label, so the branch bench finds no node on the extracted core.
     - minor
     - vn is a port of sar_core and will be labelled in its layout.
     - The branch deck probes ``v(vn)`` at the port. The label waits for the drawn core.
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
     - Not built. The 1.1 us schedule is the one built, so the stretch row period stays unmet.
   * - R8
     - ss at 1.7 V and 85 C is no CI corner, and the tap switches reach 1.45 times their ss_cold
       resistance there.
     - minor
     - The fine-decision budget holds at that crossing too, and the ramp runs there once before the
       corners are closed.
     - Not run yet. The corner work lists it.
   * - R9
     - A sensor pauses between frames. The idle branch then holds the last row's PGA level, the
       next frame's first reset level is never sampled, and the first row after the pause converts
       41 LSB wrong with valid high.
     - major
     - sar_ctrl flags invalid the first row that starts more than ``FRAME_GAP`` cycles (8) after the
       previous row's scheduled end, and each frame starts with a priming row whose code is
       discarded.
     - The logic test runs rows with and without a gap and checks valid on each.
   * - R10
     - The ramp takes 22 to 23 minutes of one thread at each corner (schematic, tt, ss_cold and
       ff_hot), 2.3 times its 10 minute budget, and sets the critical path of CI.
     - major
     - Not fixed. The step is held at 0.5 ns, because a 2 ns step ran longer. The measured time is
       given in the README. Splitting the ramp into parallel decks or trimming its transient is left
       for the corner work.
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
     - vn is read at cycle 49.5, in the last decision, where vp is within a few LSB of vn.
     - The ramp's ``vn_fit_mv``.
   * - R13
     - A frame whose first row follows the previous frame within 8 spare cycles is not flagged.
     - none
     - No fault: without a pause the PGA presents the first reset level during the previous row, as
       in any row, so the sample is not stale. The README states when a priming row is needed.
     - The logic test's row spacings of 56 and 63 cycles, which stay valid.
   * - R14
     - sar_ctrl cannot run the 0.9 us schedule, because its latch comes only from a rising edge.
     - minor (stretch)
     - Not built, with R7.
     - The stretch row period stays unmet.
   * - R15
     - The code error at ff_hot is 6.3 LSB against the 6 LSB budget (limit 16 LSB), and the spread
       over corners is 5.8 LSB. The nfet dummies of the azi switches are gated one inverter earlier
       than the main nfets, so their charge cancellation is incomplete.
     - minor
     - Not fixed in the first circuit. The gating of the dummies is for the corner work.
     - The ramp's ``code_err_lsb`` at ff_hot.
