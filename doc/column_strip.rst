Column strip
============

The column is drawn as a strip 20 um wide, so that converters abut side by side at a 20 um pitch.
Each analog leaf is drawn by its own script in ``layout/``, and ``layout/strip.tcl`` holds the
geometry that every leaf shares. ``make layout`` draws sar_core and the leaves sar_cdac, sar_sample
and sar_drv into ``build/gds/``, each in a few seconds. The leaves are stacked from the top as the
bank, the sampling switches and the drivers. The core and sar_ctrl are placed in the strip by later
work, and until then sar_core keeps its own floorplan (see the drawn core page).

.. image:: strip_layout.png

The picture shows the three leaves stacked as they abut, turned on its side with the top of the
strip at the left. ``make layout-picture`` draws it.

Shared geometry
---------------

Every leaf is exactly 20.0 um wide with its lower left corner at the origin.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Rule
   * - Rails
     - avss on met1 and avdd on met2, each over x = 0 to 1 um and 19 to 20 um, the whole height of
       every leaf. Neighbouring columns share them, and stacked leaves join them.
   * - Keep-out
     - Apart from the rails, the horizontal reference tracks and the rail straps, nothing lies within
       1.3 um of the strip's sides or within 0.7 um of a leaf's top and bottom, except the vertical
       lines that cross there.
   * - Plate tracks
     - b7, b6, ..., b0, bd, vin, sg and sg_b cross the leaf edges on met2, 0.3 um wide, at x = 2.0 um
       and every 0.6 um after (b7 at 2.0, sg_b at 8.6).
   * - Channel
     - The 16 branch gate lines (rsa, rsa_b, ..., rcb_b), then azs, azi, latch and dout, cross on
       met1, 0.23 um wide, at x = 9.6 um and every 0.46 um after. Inside a leaf a line may change
       layer. azi's edge is the sampling instant, so it runs between azs and latch, which do not
       move then.
   * - vp
     - Leaves the bank's top edge on met4, 1.0 um wide, on the strip's axis (x = 10 um).
   * - Reference taps
     - vr0 to vr4 cross sar_drv horizontally on met3, 0.8 um wide, from edge to edge.

Every line that crosses a leaf is a port of that leaf, even where no device of the leaf touches it,
so its LVS matches and its couplings land on named nets. The bank, for example, carries vin and the
whole channel from its bottom edge to its top edge.

Leaves
------

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Leaf
     - Height
     - Area
     - Contents
   * - sar_cdac
     - 202.1 um
     - 4042 um2
     - 6 columns of 68 capm squares of 1.9 um at the branch's 2.74 um pitch, 256 units and 152
       dummies. MIM area 1473 um2, of which the 256 units hold 924 um2.
   * - sar_sample
     - 6.5 um
     - 130 um2
     - nine transmission gates in 13 columns of 1 um fingers, each nfet under its pfet
   * - sar_drv
     - 162.5 um
     - 3249 um2
     - tap multiplexers, eight bit slices, the bd gate, the samp chain and the eight branch chains,
       334 devices
   * - The three leaves
     - 371.1 um
     - 7422 um2
     -

The areas are the ``area_um2`` figures of ``signoff run signoff/sar_leaves.toml`` in the CI run at
29edb7a named in the README, and each height is its area over the strip's 20 um.

Bank
----

Each bit is a band of rows on one met3 bottom plate at the branch's pitch. A capm square must keep
1.34 um of met3 from the units of another plate (capm.11 in Magic, capm.2b in KLayout, which grows
the capm by 0.14 um first), so two bands are 0.92 um apart with 0.42 um of plate beyond their units.
Bands of rows of a single bit need 15 such gaps, where a plate a row would need 66.

From the bottom the bands are a dummy row, b0, bd, b1, then b3 to b7 below the b2 row and b7 to b3
above it, and a dummy row. b7 to b2 are nested about the b2 row and hold four units a row in the
middle columns, so a linear gradient in x or y moves none of their ratios. The top straps come down
from the top only, so the smallest bits sit in short rows at the bottom. b1 is centred in x, and b0
and bd are single units half a pitch left of the axis. A gradient of 1 % from the bottom of the
array to its top moves b1 by about 0.01 LSB and b0 and bd by half that.

A dummy column runs down each side. Its units share their row's plate and have both plates on the
bit, because an avss plate beside them would need 1.48 um of room and would cut the bit buses off
their plates. The dummy rows have both plates on avss. LVS drops every dummy as a shorted device,
so the schematic holds only the 256 units.

The met4 straps over each column are 1.12 um wide and narrow to 0.3 um across the gaps between
plates. The dummy pads and plate edges add coupling from strap to plate, and these widths bring a
unit of b7 to b2 to the branch array's 0.573 fF. The straps rise through a via4 each to a met5 sheet
over the top dummy row, and vp leaves the sheet upward on met4 at the axis.

The bit buses run on met2 under the array from the bottom edge, with a via2 into every gap between
a band's rows. vin and the channel pass under the array on met1. Each gap between plates has an avss
shield on met2 under it, so the straps see no pass-through line through the gaps, and an avss sheet
on met2 covers the whole channel under the array, so that azi and azs do not reach the plates.
Without the shields vin coupled 0.27 fF to vp. Without the sheet azi and azs coupled 2.3 fF each to
the plates, and azi's edge, which comes while the plates still follow vin, moved the sampled charge
by about 1.5 LSB.

Sampling switches
-----------------

The nine gates stand in 13 columns, one finger of 1 um or less a column, with the nfet under its
pfet. b7 takes four columns and b6 two. The seven small bits sit under their own plate lines, and b6
and b7 to the right. Each gate reaches its plate line by one met1 strap of its own. The long plate
straps lie together in the middle, so vin and the gate lines run beside short straps only, which
brought vin's coupling to b7 from 2.90 to 1.78 fF. The channel climbs to met2 between two via rows
so that the straps can pass under it.

Drivers
-------

From the bottom the drivers hold the input zone, the th row, the high tap switches, the five tap
lines, the low tap switches with the tl row drawn upside down, the bit slices for bits 0 to 7, five
rows of switch-line chains and the exit zone. Bit 7 sits at the top, so b7's line is the shortest.
One procedure draws a bit slice (the nor pair with its three-high pfet stacks, the four inverters,
the dl inverter and the four reference gates), one draws a tap unit and one draws a chain, each from
a table of sizes. Every logic input rides its own met4 lane, and a plate line takes over its input's
lane above its bit. azi, azs, latch and dout stay on met1 at their tracks over the whole height.

VrH and VrL run on met4, 1.38 um wide over 125.5 um and 1.44 um wide over 105.4 um, about 4 ohm each
at 0.047 ohm a square, against the 510 ohm of the MSB's pass gates at ss_cold. The extraction is
capacitance only, so this is a drawn estimate.

The 26 logic inputs enter the bottom edge on met2 at these positions, which sar_ctrl's outputs must
meet when it is placed below the drivers.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Input
     - x (um)
   * - th3, th2
     - 1.865, 2.5
   * - dl7 to dl0
     - 3.15 to 7.49
   * - th1
     - 8.345
   * - tl3 to tl0
     - 9.35 to 11.21
   * - samp, then rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b
     - 11.83 to 16.79
   * - th0
     - 17.4
   * - conv
     - 18.0

Checks
------

``signoff/sar_leaves.toml`` (kind analog, limits in ``signoff/sar_leaves.limits.toml``) runs DRC,
LVS and extraction of the three leaves and one row on each block alone at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Largest plate weight error (bank_weights)
     - 0.075 LSB
     - 0.0086
     - 0.0071
     - 0.0105
     - ``benches/bank.spice``, AC
   * - Largest pass-through coupling to vp (bank_coupling)
     - 0.1 fF
     - 0.034
     - 0.034
     - 0.034
     - ``benches/bank.spice``, AC
   * - Sampling settling to 1/4 LSB, worst of vsig 0.4, 0.9, 1.0 and 1.2 V (sample_settle)
     - 180 ns
     - 84.1
     - 148.2
     - 65.6
     - ``benches/sample.spice``
   * - Largest plate error at azi's opening, same vsig (sample_error)
     - 0.25 LSB
     - 0.0002
     - 0.040
     - 0.0002
     - ``benches/sample.spice``
   * - Top plate settling to 1/4 LSB after the MSB moves (drv_settle)
     - 15 ns
     - 6.9
     - 6.9
     - 5.2
     - ``benches/drv.spice``
   * - Top plate step when the MSB moves from vr3 to vr2 (drv_step)
     - -135 to -110 mV
     - -122.6
     - -123.0
     - -122.1
     - ``benches/drv.spice``

The sampling bench places the drivers with their reference gates open as the plates' load, and
steps the PGA from 1.42 V to each signal level. All figures are from the extracted leaves, without
mismatch, in the CI run at 29edb7a named in the README. They ran at tt, ss_cold and ff_hot only,
not at the crossing corners. The largest coupling to vp comes from dout (0.034 fF), then vin (0.024 fF). The bank's layout fault
(one unit of b6 drawn without its top-plate contact) is caught by LVS of the bank.

The models configuration lists the three leaves with their layout keys, so every row of the column
simulates their extractions. The noise deck's branch and bank gains agree within 0.2 % at tt.
