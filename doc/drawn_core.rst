Drawn core
==========

sar_core is drawn by ``layout/sar_core.tcl`` in Magic, with the kit's device generators for the
transistors and the comparator's MIM capacitors. The script sources ``layout/sar_comp.tcl`` and
``layout/sar_rstbr.tcl``, which draw the comparator and one reset branch as cells of their own, and
then places the comparator, both branches and the rc copies on vp, and draws every strap at an
explicit coordinate. ``make layout`` writes ``build/gds/sar_core.gds`` in a few seconds, and
``make layout-picture`` draws ``doc/sar_core_layout.png`` from it.

.. image:: sar_core_layout.png

Floorplan
---------

The comparator's vn input lies on the axis x = 0. Branch B is branch A placed with a mirror about
that axis, so the unit arrays, the rs, rh, rz and rc switches, their gate straps and the top-plate
runs to vn are exact mirror images. The branches sit above the comparator, one on each side of its
vp and vn entries, because the comparator is twice as tall as a branch and its inputs leave its top
edge.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Placement
   * - Comparator
     - 49.4 x 107.8 um at the bottom. pre1, pre2, the StrongARM, the storage clamps and the input
       switches with their dummies are mirrored pairs about the comparator's own axis, which lies
       12.8 um left of the vn axis. Transistor fingers are 3 um wide or less, but for the azi
       pfets and their dummies, which take 6 um fingers because a narrower low-Vt pfet finger
       leaks about four times as much per um at ff and 85 C. The storage and bandwidth capacitors sit between the halves.
       The two nets of each mirrored pair share a track level, cross at the axis where they must,
       and every net that switches during a decision (clk_b, the azi and azs lines) has a mirrored
       twin trunk, so both halves see the same couplings.
   * - Branch control tracks
     - 19 horizontal met3 tracks between the comparator and the branches (vin, vr4, vcm and the
       eight gate lines of each branch), reached by met2 stubs from the branch pins.
   * - Branches
     - 46.0 x 55.6 um each, 16 x 16 units of 1.9 um at a 2.74 um pitch over one met3 bottom plate,
       the tops joined on met4. Each branch has its switch row under the array.
   * - Switch row between the branches
     - The branches' avss and avdd rails run on across the middle, with their taps. The rc copies
       on vp sit on these rails against the vp entry, drawn as the branch's rc pair (nfet in two
       fingers, pfet in four). Both ends of every copy lie on vp, the on pair and the off pair
       differing only in their gates, so no copy carries current to vcm.
   * - vp and vn
     - Both leave the comparator's top edge on met2 and run straight up to the same height. vn
       crosses to both branches on met4 at the height of their vn pins.
   * - Comparator supplies
     - The comparator's avss and avdd rails are carried past its right edge and up to the switch
       row rails on met2.
   * - Comparator control tracks
     - azi, azs, latch, dout and ibias on met3 under the comparator.

Every port of sar_core is labelled on metal in the top cell. The control and bias ports are the
left ends of their tracks, vp and vn the tops of their entries, and avdd and avss the switch row
rails on the axis.

Extraction
----------

Magic extracts capacitance only. The figures below come from ``signoff extract
signoff/sar_core.toml sar_core`` on the layout drawn by the script at commit 0ffe890, and are totals
of the coupling capacitors on each net.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Wiring
     - Largest parts
   * - vp
     - 29.0 fF
     - 9.6 fF to avss, 7.0 fF to vcm (input switches)
   * - vn
     - 35.2 fF
     - 12.0 fF to avss, 7.0 fF to vcm, 2.25 fF to each branch's top plate through rc
   * - Branch top plate
     - 158.6 fF
     - 146.7 fF to its bottom plate (met4 straps over met3), 6.6 fF to avss
   * - Branch bottom plate
     - 182.7 fF
     - 146.7 fF to its top plate, 31.8 fF to avss

Branches A and B agree to 0.01 fF on every one of these nets. The bank is now drawn as a leaf of the
column strip in the branch's unit and pitch (see the column strip page), and its extraction gives
0.574 fF a unit from the top straps to the bottom plates against the branch's 0.573 fF.

The generators' capacitors carry a plate-to-plate term in the extraction on top of the device (9.5
fF for a 10 x 10 um storage capacitor), so the comparator's storage capacitors read about 5 % above
the schematic.
