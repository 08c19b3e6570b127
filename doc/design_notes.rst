Design notes
============

Each failure met while the first column was built, with its cause and its fix. All of them were
seen in schematic simulation at the corner named.

Reset branch switches at vcm
----------------------------

The first rz and rc switches were minimum standard-Vt transmission gates. In series they measured
17 kohm at tt and 92 kohm at ss_cold between vn and vcm, because with its source at 1.0 V the nfet is
off at 1.7 V and the standard pfet has little overdrive. The switches at vcm now use low-Vt devices
(nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35 um). rz measures about 15 kohm at ss_cold, which settles
the idle top plate within its 760 ns window. rc measures 1.9 kohm.

Branch gain against bank gain
-----------------------------

The first noise deck printed a bank gain k of 0.947 and a branch gain kr of 0.925 at tt. The
difference came from the rc switches on vn. The serving one is on and adds its channel and both
junctions, and the idle one adds a junction. On the 8-level ramp (tt) the error showed as a 0.7 LSB
step between the rows of branch A and branch B, because the reset levels of one branch lay above vr4
and those of the other below it. Copies of both rc switches are now placed on vp inside sar_core. k
and kr then read 0.9257 and 0.9252.

Branch deck run time
--------------------

The branch deck first ran the logic through d_cosim and the drivers of sar_drv, with a 0.1 ns time
step. One sample took more than 5 minutes against a budget of 30 s, and the row takes 90 samples. The
deck now drives the rs, rh, rz, rc, azi and azs lines of sar_ctrl's schedule from pulse sources
through kit buffers, one buffer for each gate of a pair, with no clock. A sample takes about 7 s.

Ramp run time
-------------

The ramp took 18 minutes at tt on one thread with a 0.5 ns step, against a budget of 10 minutes.
The step caps the internal step, so every cycle held at least 40 time points, and the 613 MOSFETs
(a third of them in the kit buffers) cost about 3.5 ms a Newton iteration. A 2 ns step gave fewer
points in a short test but ran longer than 20 minutes over the whole ramp, because steps were
rejected at the control edges, so the ramp keeps 0.5 ns. With three corners running at once a ramp
takes 22 to 23 minutes. The budget stays missed (R10 in the review table).

CI verdict check
----------------

The first CI run ended in SIGNOFF OPEN but make failed, because the check expected the verdict alone
on the last line, and signoff follows it with the configuration's name and a summary. The check now
accepts text after the verdict.

Comparator
----------

- dout repeated the previous decision for small inputs, because the NAND latch loaded the two
  StrongARM outputs unequally depending on its stored state. Equal inverters now sit between the
  StrongARM and the SR latch.
- An NMOS-input StrongARM took 8.7 ns at ss_cold, where pre2's output sits at 0.63 V. The latch now
  has a PMOS input pair and takes 1.1 ns.
- At ss, 1.7 V, 85 C a full-scale trial pushed one storage node above avdd through the storage cap,
  so the clamp pfet leaked and shifted the stored offset by 0.3 mV at the input. Back-to-back diode
  clamps across pre1's outputs limit the swing.
- pre1's auto-zero noise first read 222 uV at 85 C, because above the clamp's RC corner the storage
  cap no longer loads pre1. A 102 fF MIM across pre1's outputs bounds the bandwidth, and the term now
  reads about 108 uV.
- The decision bench's offset calibration was off by 20 mV, because the injection on vn while the
  branch plate floats is mostly undone once the plate is driven. The bench then drove the plate
  before it measured the residue. It now runs the real branches through sar_core and reads the
  residue at each latch edge.

Drivers and bank
----------------

- In ngspice 45 the results of .meas cards are not vectors in the control block. The settling bench
  runs its measures as meas commands inside the control block, each preset to -1 and checked.
- Without quit at the end of its control block, ngspice -b ran the analysis a second time.
- The first sizes came from 1 um test devices. Wide low-Vt devices have about half the resistance per
  um, so the tap and bit gates are larger than they need to be. They are kept for margin, and the
  comments quote measured resistance.
- The break-before-make figure reads 0.02 V at a 0.1 ns step but 0.16 V at 0.2 ns, so the settling
  bench keeps 0.1 ns.

Logic and cosimulation
----------------------

- Output bits above 31 came back wrong through d_cosim. ngspice's verilator_shim.cpp tests output
  bits with a 32-bit shift, and the wrapper's output vector has 41 bits. make rtl copies the shim into
  build/, changes the shifts to 64 bits and points vlnggen at the copy. The build fails if the change
  does not apply.
- Measures were printed twice, the second time as failed, because a tran command inside .control
  makes ngspice evaluate the .meas cards again at exit. The decks use a .tran card.
- A phantom row started at power-up. Verilator starts every register at zero and sees no falling
  rst_n edge when rst_n starts low, and the first zero state was not idle. The reset state of
  sar_ctrl is now all zeros, with th and tl stored with their vr2 bit inverted.
- vlnggen took --top-module as an option of ngspice. It is left out, and Verilator finds the top.
- In a clone whose path held a capital letter the ramp failed after its first row (samp fell twice,
  then every measure failed). ngspice's ``set`` lowers the case of its value, and both build/.spiceinit
  and vlnggen pass the shim's path through ``set``. The absolute path to the patched copy was missed,
  vlnggen took the stock shim from the next sourcepath entry without a word, and ``make rtl`` exited 0.
  The copy is now named ``./shim``, relative to build/ where vlnggen runs, and the leading ``./`` gives
  the compiler an include path that also holds from the object folder. The patched copy defines the
  symbol ``sar_ctrl_shim_wide``, and ``make rtl`` fails and removes the library when the symbol is
  missing. tests/test_cosim.py builds the library under a folder named Projects/DauBranch and reads
  from the compiler's dependency file which shim was compiled. Both of its tests failed on the earlier
  Makefile.

Planted fault
-------------

A storage cap of only one side drawn 1 um by 1 um raised the noise estimate at tt to 328 uV, under
the 350 uV limit, so the noise row does not catch that slip alone. The planted fault has both
storage caps drawn that way and reads 485 uV. The noise deck measures both storage nodes, so a
single small cap shows in its terms.

Drawn core
----------

The failures below were met while sar_core was drawn and its extraction put into the column's
benches.

- The comparator's layout script placed its MIM capacitors with Magic's generator, which raises w
  and l to 2 um. The storage-cap fault (both caps 1 x 1 um) was then drawn as 2 x 2 um and read
  282 uV at tt, under the 350 uV noise limit. The comparator's capacitors are now painted as the
  generator draws them, at their own size, and the fault reads 399 uV. The painted cell first lost
  its bottom-plate connection in the GDS, because a via3 region narrower than Magic's contact got no
  cut. The via3 region now covers the whole strip.
- The generator staggers the gate contacts of a multi-finger 0.15 um device even with ``topc 0``,
  which left one finger's gate open. The branch's rh pfet is one 4 um finger. In the comparator a
  much wider device than drawn now (the bias diode at 20 um, or pre1's loads at 10 um) still comes
  out with an open finger gate, so a width change there must be checked by LVS.
- ``load`` read back the previous run's .mag from the working folder and drew over it, and ``move``
  on a selection skipped the device subcells. Each block's procedure now builds its cell fresh in
  memory at its final position.
- After the layout key landed, the noise deck printed k = 0.9250 against kr = 0.9322 at tt, 0.78 %
  apart. vp kept the 20 fF estimate of its run from the bank to the comparator, while vn's run is
  now inside the extraction. The estimate now covers only the run from the bank to the core's vp
  port (5 fF), and k and kr agree within 0.2 % at all three corners.
- The branch deck read 0.29 mV of difference between A and B on the extracted core without mismatch,
  against 0.006 mV on the schematic. B was read in the second row, whose idle branch A had served the
  first row with no sampled reset level, so A's top plate sat about 0.7 V above vcm. When rz pulled it
  to vcm, the 2.25 fF from each top plate to vn through the rc switch moved vn by 0.3 mV. The deck now
  reads A in the third row and B in the fourth and prints 0.015 mV at tt.
- ``signoff sim`` runs of one bench at two corners at once share an output folder, and the second
  stops with an error. Runs started together need their own ``--out``.
- The first drawn comparator decided small inputs wrongly on the extracted core (comp_decision at
  tt, 7 of 10 trials right), although pre2's output had the right sign by up to 14 mV. clk_b ran
  beside o2n and outb but not beside o2p and outa, so every latch edge kicked the pair apart. The
  mirrored nets now share track levels and cross at the comparator's axis, the switching nets have
  mirrored twin trunks, and all ten trials are right at the three corners.
- Widening vp's pfet azi dummy to 9.5 um brought the mean code offset within 1.2 LSB at the three
  corners, but k and kr then lay 0.63 to 0.86 % apart, because that dummy is on in the comparing
  state and loads vp with its channel. vn's nfet dummy was widened to 10 um instead, which moves the
  offset the same way and loads vn, so k and kr agree within 0.25 %.
- The comparator's script stops with a clash when vp's nfet azi dummy is drawn at 1.6 um, so that
  width was not tried.

Model, logic bench and flow
---------------------------

- The characterisation first took 64 to 145 s a sample. The 16 tap and bit lines that never move in
  its transient now share two kit buffers, one a level, and the solver runs KLU with bypass, which
  left every decision unchanged. reltol 1e-3 would have moved the offsets by up to 0.9 LSB, so it
  stays at 1e-4.
- ngspice prints "Too many iterations without convergence" for the first interruption by
  ``stop when`` in a transient, and "pause requested" for the later ones. The characterisation prints
  the time of every read and refuses a search whose reads stopped early.
- A current into one bank plate also moves the shared VrH bus through the tap multiplexer, so each
  plate's ratio comes from a 9 x 9 solve of all nine plate runs, checked against the bank gain from
  a run on the vr2 tap.
- ``signoff sim`` refuses ``--samples 1``. A single mismatch sample is tried with ``--samples 2``.
- Icarus 13 returned 9 for ``$countones`` of an all-zero expression inside an assignment. The logic
  bench counts the one-hot selects from a variable.
- The first logic bench read its expected schedule from sar_ctrl's parameters, so a changed schedule
  passed (R31). The schedule is now written into the bench.
- The stock flow hands ABC the SDC's period in ns where ABC expects ps, so the flow sets
  ``ABC_CLOCK_PERIOD_IN_PS`` to 20000.
- ``buffer_ports`` chose the kit's delay cell clkdlybuf4s15_1 for the ports, which cost cmp 0.8 ns at
  the slow corner. The flow names sky130_fd_sc_hd__buf_2.
- ``sta::worst_slack_cmd`` returns seconds, so the first flow script printed 0.000 ns for every
  slack. The script parses ``report_worst_slack`` instead.
- OpenSTA timed a load set after the parasitics wrongly, so the timing script reads the SPEF again
  after the SDC.

Row at 0.9 us
-------------

- With the latch on the falling edge, cmp reaches sar_ctrl's registers half a cycle after the latch
  fires. The first 45-cycle sar_ctrl routed cmp through four to six gates and missed setup at
  ss_100C_1v60 by 1.1 ns. sar_ctrl now forms the next state of every register that takes cmp for
  both answers, and cmp selects one of them in ``sar_ctrl_answer``, a block of 20 multiplexers that
  synthesis keeps as its own hierarchy. A Yosys induction proof of 66 steps showed the new RTL equal
  to the first one, and the logic bench gave the same results.
- comp_decision on the extracted core with the 45-cycle deck decided 8 of 10 trials at ff, 1.7 V and
  85 C, margin -4.50 mV, because the first coarse trial pulled vp down by 545 uV. With vp held at
  1.468 V, 16.5 nA left vp: 10.1 nA through the azi pfet and 6.3 nA through the idle rc copy. Both
  are about four times what the schematic gives, because the comparator script drew the 12 um azi
  pfet in fingers of 3 um and the kit models a low-Vt pfet finger under about 4 um in a bin that
  leaks 0.84 nA/um against 0.19 nA/um at 6 um. The idle rc copy now has both ends on vp, and the azi
  pfets and their dummies on vp and vn are drawn in 6 um fingers with the same width, length and
  gate area. The leak became 2.3 nA and the trial's droop 73 uV (0.08 LSB), and the azi switch
  measured 1.15 kohm at vcm at ss_cold, against 1.22 kohm before.
- The ramp's transient took 397 s at tt on the 45-cycle row. ngspice cuts trtol to 1 in any deck
  with XSPICE devices unless ``xtrtol`` is set, so the ramp ran with a truncation tolerance seven
  times tighter than the decks without XSPICE devices. ``.option trtol`` and ``itl4`` changed
  nothing. The ramp now sets xtrtol to the default 7, uses KLU and bypass, caps the step at 5 ns
  instead of the 0.5 ns print step, and takes clk, row and rst_n from a digital source, so a quiet
  cycle costs 4 time points instead of 52. The transient took 111 s at tt with the same codes and
  mean code offset, and vn moved by 20 to 41 uV. Row 2 of the ramp lies about 0.05 LSB from the
  253/254 transition at tt, which is below what reltol 1e-4 resolves, so its code can change with
  any numerical setting.
- clk, row and rst_n reach only sar_ctrl, which runs in d_cosim, so the ramp drives them from a
  digital source with no analog edge. No analog block of the column sees them.
- The ramp first printed row_period_us 0.900002 and missed the stretch row, because the flagged
  first row's sampling edge comes 2 to 4 ps early after reset. The row period is taken over the rows
  after the flagged one.

Column strip leaves
-------------------

The failures below were met while the bank, the sampling switches and the drivers were drawn as
leaves of the 20 um strip and their extractions put into the column's benches.

- The bank was first planned as rows of four units, a met3 plate a row, at a 3.1 um row pitch from
  a 1.2 um capm spacing between plates. Both DRC decks refused it. Magic's capm.11 asks for 1.34 um
  of met3 between a unit and another plate, and KLayout's capm.2b grows each capm by 0.14 um before
  it asks for 1.2 um, so units on different plates need 1.48 um. The bank now keeps each bit in a
  band of rows on one plate at the branch's 2.74 um pitch, with 0.92 um between bands.
- With the pass-through lines under the array and nothing between, vin coupled 0.27 fF to vp
  through the gaps between plates, more than twice the 0.1 fF that a 1.8 V edge may put on vp. An
  avss shield on met2 under every gap brought vin to 0.024 fF and every line under 0.034 fF.
- The bank's straps at the branch's 1.2 um width gave 2.7 % more top-to-plate capacitance a unit than
  the branch array, because the dummy pads and the plate edges add to it. They are 1.12 um wide and
  narrow to 0.3 um across the gaps, which gives 0.5736 fF a unit against the branch's 0.573.
- In the first arrangement of the sampling switches vin ran beside the long b7 strap and coupled
  2.90 fF to it. The straps were reordered so that vin runs beside short straps only (1.78 fF).
- The first drawing of the drivers stopped at the tap multiplexers, 52 of 334 devices, because each
  device was placed and routed by hand. The script was redrawn with one procedure a bit slice, one a
  tap unit and one a switch-line chain, each called from a table.
- With the three leaves extracted the ramp's mean code offset moved from -0.45 to +1.8 LSB at tt
  (+3.3 at ff_hot), and the model's offset search moved with it. The bank alone gave +1.5 LSB and
  the drivers +0.75. azi and azs ran under the bank's plates and coupled 2.3 fF each to them, and azi
  1.3 fF to bd and b7 in the drivers. azi falls at the sampling instant, while the plates still
  follow vin through the sampling switches, so its edge reached the sampled charge. An avss sheet
  on met2 over the channel under the array took the search's offsets at tt (drivers as schematic)
  from 1.61 and 1.22 mV to 0.71 and 0.31 mV. azi also ran beside rcb_b, the serving branch's rc gate
  when B serves, and its edge reached vn through that gate. With azi moved between azs and latch
  the search gave 1.10 mV for both branches with every leaf extracted.
- Most of what remains follows the plates' 237 fF to the supplies in the bank's extraction. A
  search on the extracted bank with those capacitors removed gave -0.03 mV, as the earlier
  estimated bank did, and removing the couplings to vin changed nothing. The charge frozen on vp
  when azi opens does not depend on the plates' capacitance to a fixed supply, so the cause is a
  settling or timing effect that was not found. The model's characterisation runs the same
  extractions and carries it.
- With the drivers extracted the ramp printed row_period_us 0.90001 at tt and missed the stretch
  row. The edges had not moved. ngspice prints a measure to six digits, 10 ps at microseconds, and
  the sampling edges now fell 505 ps into their cycle, where the printed times round both ways.
  Read to the picosecond against each row's start, the buffered samp line at the column still
  wandered by 2 to 6 ps from row to row with its load and the solver's steps. The row period is now
  read on sar_ctrl's sampling command out of its bridge, ahead of the kit buffer, and the buffered
  line's wander is printed apart as samp_wander_ps.
- Drawn from the CI run at 7cf6e88, the datasheet's plots gave 165 uV of noise at tt and an ENOB of
  9.79, where the noise row read 183 uV. Since the gain row joined the noise bench, signoff runs the
  deck at each corner's own temperature as well, and spec/noise/tt holds a 27 C run beside
  spec/noise/tt_temp_85. The plots script took the first folder whose name began with the corner.
  It now names the run folder exactly, the 85 C one for the noise, and its test puts both folders
  side by side.
- The drivers' bench printed -1 when the top plate never crossed its settling band, and its test
  expected a negative figure. With a plate that did not move, the band is as narrow as the step, and
  the last crossing fell before the edge, so the row read -198 ns and met its 15 ns limit. A plate
  whose last crossing lies before the edge, or that never crosses, now reads the whole trial, 58 ns.
  drv_step would also have failed such a plate, but the settling row must not pass on its own.

Model offset against the transistors
------------------------------------

Before the azi fingers were redrawn, model_agree read 1 LSB at tt, with the model one code high on
three rows. A diagnostic run of the ramp at tt (the bench with vp and vn read at every latch edge
added by hand, not committed) was compared decision by decision with the model's own equation for
vp - vn. The comparator's threshold came out the same in the characterisation's search and in the
conversions, between -0.08 and -0.02 mV at vp - vn. The difference lay in the charge at the
comparator inputs at the last decision. Against the model's equation it read 0.15 to 0.30 mV on the
eight rows, and 0.38 mV (A) and 0.33 mV (B) in the search, which holds every plate on vr2 and moves
the vr2 tap. It did not follow the first trial's excursion (a tap step of +-0.25 and +0.45 V before
the search moved it by 0.01 mV), a priming row before the first searched branch (within one search
step), nor the coupling of the PGA's step to the next reset level (an AC run from the PGA gave 0.05
and 0.07 mV/V on vp and vn). The spread follows the rows' signal and reset levels in a way that
eight rows do not resolve, and the model does not carry it.

After the redraw the same diagnostic at tt gave model codes equal to the transistors' on every row,
with the model's offsets at least 0.09 mV (A) and 0.32 mV (B) inside the range of offsets that the
transistors' decisions allow. The search now runs on the fine decision's three cycles with the
latch on the falling edge, as in a conversion.
