.. ==============================================================================
.. layout.rst    Drawn cells of the hebvco core
.. ==============================================================================

=======================
hebvco core layout
=======================

1 Design
========

The core without the coil is drawn by one klayout.db script,
layout/hebvco_core.py, which writes one GDS a cell under build/gds. `make
layout` runs it with ``$(PYTHON_EXE)``, and no GDS is committed. The
sky130A PDK's KLayout PCells are not used, so every device is drawn from the
PDK's layers by a few helpers: a finger transistor with one-contact S/D
stripes and a gate bar, an upright inverter, substrate and n-well taps, via
stacks from li to met5, an upright res_high_po and a cap_mim_m3_1 with its
via3 array and met4 top plate.

Every S/D stripe is 0.29 um wide with one contact column, so each stripe
has an area of 0.29 Wf and a perimeter of 2 (Wf + 0.29), with Wf the finger
width. A stripe shared by two devices counts half to each. The schematics
of the drawn cells carry these figures as their as, ad, ps and pd, and have
no estimated wire capacitors, because the extraction of the layout replaces
them. The side of the fixed tank MIM is ``FIXED_MIM_SIDE`` at the
top of the script, and it must equal w and l of xfixp and xfixn in the tank
schematic.

The drawn cells and their sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - Cell
     - Size (um)
     - Contents
   * - vco_tank
     - 100.8 x 53.5
     - varactors, fixed MIMs, 3-bit bank with switches, plate resistors and drivers, VSS ring
   * - vco_buffer
     - 12.6 x 12.1
     - input pair, enable switch, poly loads, VSS tap
   * - vco_pair
     - 44.7 x 17.8
     - M1 and M2 in one row, deep n-well island with its VDD n-well ring and BODY tap ring, empty bay for the segment
   * - vco_segment
     - 20.8 x 11.8
     - M5 and M6 in the island's bay, segment footer, NAND and inverter on VDDD
   * - vco_bias
     - 11.6 x 12.9
     - 9.6 um footer, five-unit preset divider, divider switch, VSS rail
   * - vco_detector
     - 56.1 x 81.3
     - resistor array, beta multiplier, start-up, switches and release logic with their pfets in an n-well island, pfet mirror, output gate filter with its bypass and MOS capacitors, trough sampler, hold MIM

The core cell, hebvco_core, places these leaves and is described in section
7.

2 vco_tank
==========

The cell is mirror-symmetric about its vertical axis, with TANKP on the left
half and TANKN on the right. The capacitors fill the upper 18 um. From the
axis outwards each half holds the bit 0 unit, the two bit 1 units, the 2 x 2
bit 2 units and the fixed MIM. Each bit's units share one met3 bottom plate,
and the met4 top plates of a half are joined by a met4 bus above the bank.
The fixed MIM's plate begins 30.82 um from the axis, 1.62 um beyond the bit
2 plate, and the varactor lies below it.
Met4 covers only the capacitors and their straps, because Magic adds met4 to
met3 coupling wherever met4 lies over a plate.

Below the bank, the three floating bank switches are stacked on the axis
with the MSB lowest. The odd stripes of each switch join BP on a met2 bus
to the left and the even stripes join BN on a bus to the right. Each bus is
covered in met3 from the switch outwards, and a 1.6 um met3 tab takes it up
to its plate. Each stripe carries met1 only over its
own bus, so that BP and BN metal never run side by side. A substrate tap
lies under each switch's gate bar.

Each plate resistor is two 25 um res_high_po segments in series, upright
under its bit's plate and joined at their lower heads. The upper head of
segment a meets the plate's met3 tab, and that of segment b runs down in
met1 over its own segment to the NB track at the bottom of the cell. The
varactors lie under the fixed MIMs, with a gate bar at each end of the
fingers. Each bar is two poly contacts high and is strapped from li to met4
over its whole length, and one met4 plate over the varactor joins both bars
to the fixed MIM's top plate. The cuts of each strap alternate between the
two halves of the bar, because Magic's resistance extraction loses a licon
that has an mcon stacked on it. The stripes are on a 3.4 um met2 VTUNE bus.
The fingers are 5.8 um wide. The upper gate bar and the VTUNE bus, pads and
straps keep the places that they had with 4 um fingers, and the wider
fingers and the lower bar reach down from there.
The body tap strip under each varactor is strapped in met1 out to the ring.
The nine switch drivers are in the lower left corner: stages a and b in an
n-well on VDDD, and stage c in a separate n-well on VDD. A substrate tap
ring with a met2 rail runs round the cell and carries the fixed MIMs' bottom
plates.

Two met5 straps cross the cell and carry the differential currents that
would otherwise run round the ring or the VTUNE track. An 8 um VSS strap
joins the two fixed MIMs' bottom plates, through a met3 to met5 stack on
the outer edge of each plate, and a 4.7 um VTUNE strap joins the VTUNE
buses of the two varactors, through a stack on the inner side of each. The
outline and pins are drawn for a fixed MIM of 17.5 um (``FIXED_MIM_ROOM``),
so a smaller ``FIXED_MIM_SIDE`` leaves them in place.

3 vco_buffer
============

The input devices sit either side of the enable switch in one row, with
their gate bars on top stacked to met4 and their drains on met2 buses out
to the poly loads at the sides. A met2 tail bus joins both sources to the
enable switch's drain. The loads are res_high_po of 1 x 3 um with two
contact slots a head, and their upper heads meet the VDD rail in met1. VDDD
has no device in the buffer and is a labelled met2 stub for the level
above.

4 Island: vco_pair and vco_segment
==================================

M1 and M2 (nfet_01v8_lvt, 80 um each at L 0.5) are one row of 32 fingers of
5 um, grouped in units of two fingers around a drain stripe. The units run
in the order ABBA BAAB ABBA BAAB, with A for M1 and B for M2. Both centroids
lie on the row's centre, each device has one end stripe, and the row maps
onto itself under a half turn with TANKP and TANKN exchanged, so the two
drains see equal wiring. The 17 source stripes are shared by both devices.

The gate bars of M1 lie above the row and those of M2 below it. A drain
column in met1 runs from each M1 drain stripe down to the TANKP bus, and
from each M2 drain stripe up to the TANKN bus, while the gate columns of
M2 join the TANKP bus and those of M1 the TANKN bus. The buses are 1.8 um
wide in met2. Every source stripe has a via1 column up to a 3.4 um met2
strap across the row, which is covered by a met3 strap of the same size
joined by 512 via2 cuts. The met3 strap carries SRC out over the left side
of the island to the cell's left edge.

A BODY tap strip runs along the row on either side, between the gate bars
and the buses. The strips keep the p-well under the row in one piece with
the tap ring, because Magic draws p-well only near tap and diffusion, and
they meet the BODY tap ring at both ends. The n-well ring is 1.7 um wide
and overlaps the deep n-well edge by 0.5 um outside and 1.2 um inside. Its
tap and met1 ring are on VDD. The island's drawn figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Layer
     - Area (um2)
     - Perimeter (um)
   * - Deep n-well (42.21 x 16.81 um)
     - 709.6
     - 118.0
   * - Isolated p-well, inside the n-well ring (39.81 x 14.41 um)
     - 573.7
     - 108.4

The island is drawn in vco_pair, and it is wide enough for the segment's
M5 and M6. They lie in a bay right of the pair's row, drawn in vco_segment
at vco_pair's own coordinates, so hebvco_core places both cells at the same
origin. The bay's units are the same row structure at the same heights, in
the order ABBA, with A for M5 and B for M6 (20 um each, four fingers of
5 um). In vco_pair the BODY strips and both buses already run through the
bay, so the segment's strips and buses lie on top of them. The segment's
sources have their own met2 and met3 straps (SEGSRC), and the met3 strap
runs right over the n-well ring to the segment footer.

The footer (nfet_01v8, 1.2 um) and the NAND and inverter on VDDD lie right
of the island, with the n-well of the logic 4.9 um from the deep n-well.
This part of the cell is covered by the SUBCUT marker (81/53), so Magic
gives it a substrate of its own, tied to VSS by the rail's taps. Without the
marker, the segment cell alone would join BODY, which taps the bay's
substrate, to VSS through the substrate. The marker lies outside the deep
n-well, so in hebvco_core the substrate under it is VSS as everywhere else
outside the island. SEGON runs from the inverter to the footer gate in
met2, and SEGONB from the NAND to the inverter in met2 above it.

Magic extracts the island's p-well to deep n-well overlap as a linear
capacitance of 78 fF from BODY to VDD, and not as a junction. In vco_pair
alone the substrate outside the deep n-well has no tap, so Magic names it
untied_substrate and puts 99 fF from VDD on it. In hebvco_core that node is
VSS.

5 vco_bias
==========

The footer (nfet_01v8, 9.6 um at L 0.15) is two fingers of 4.8 um with the
drain stripe in the middle and the sources outside. The sources run
straight down in met1 to the VSS rail 1.2 um below the diffusion. The drain
stripe carries a column of via1 cuts over its length to a 0.5 um met2
strip, and a column of via2 cuts to the SRC plate in met3, which is 3.4 um
high like the pair's strap and ends at the cell's right edge. The gate bar
on top is ON.

The preset divider is five upright res_high_po units (w 0.35, l 7.1) at a
pitch of 1.2 um, joined head to head at alternate ends in li. VDD enters at
the upper head of the first unit, VPRE is taken from the lower join of the
third and fourth, and the lower head of the fifth meets the divider switch
(nfet_01v8, 2 um) in li. The switch's gate bar is PRESET and its source
runs down to the VSS rail.

The drawn SRC path from the pair's sources to VSS is listed below, in the
order the current flows. The joint between the two cells' met3 plates is
drawn in hebvco_core.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cell
     - Piece
     - Drawn size
   * - vco_pair
     - source stripes, met1 columns, via1
     - 17 stripes 0.29 x 5 um, met1 columns 0.40 x 5.06 um, 170 via1 cuts
   * -
     - met2 strap, via2, met3 strap over the row
     - 25.77 x 3.40 um each, 512 via2 cuts
   * -
     - met3 out to the SRC pin
     - 6.00 um long, 3.40 um wide
   * - vco_bias
     - met3 plate from the SRC pin to the drain
     - 2.39 um long, 3.40 um wide
   * -
     - via2, met2 strip, via1, drain met1
     - 8 via2 cuts, met2 0.50 x 3.30 um, 10 via1 cuts, met1 0.26 x 3.70 um
   * -
     - footer channel
     - W 7 um (2 x 3.5), L 0.15 um
   * -
     - source met1 to the VSS rail
     - 2 columns 0.26 um wide, 1.2 um long below the diffusion
   * -
     - VSS rail, tap with met1
     - 11.33 x 0.41 um

6 vco_detector
==============

The detector is drawn in rows, from the bottom: the resistor array, the
beta multiplier row, the row of small nfets with the sampler and an n-well
island of pfets, the pfet mirror row on VDDD, the filter row and the row of
MOS capacitors. A routing channel of met2 tracks lies below and above the
array, above each of the two nfet rows and between the filter row and the
capacitors.
Device pins reach the tracks in met1, and the tracks are packed by a
left-edge assignment in which a pin from below always lands on a lower
track than a nearby pin from above. The five nets that join two channels
(DIODE, DEGEN, CEILING, NGATE and BDRAIN) rise in met3 at the left end of
the cell, CEILING just left of the hold capacitor. Each nfet row has a
substrate tap rail below it, the pfet row has an n-well tap rail above it,
and a met1 column at the right edge joins the VSS rails.

The resistor array holds 38 upright res_high_po units (w 0.35, l 10) at a
pitch of 1.2 um, all in one orientation. From the left they are a dummy,
the six RS units, a dummy, 29 interleaved RA and RB columns and a dummy.
RS is two strings of three in parallel. Each string starts from DEGEN in
one of the two middle RS columns and ends on VSS in an outer one, so the
RS columns hold RS3, RS2, RS1, RS4, RS5 and RS6 from the left, and each
net of RS lies on one short track. The interleaved columns run in the
order below, with A for RA and B for RB, which is mirror-symmetric about
the centre RA unit, so both strings share one centroid.

.. code-block:: text

   ABABABBABABABBABBABABABBABABA

The units of a string are joined head to head on the channel tracks above
and below the array. RA and RB are numbered from the right, so DIODE, the
end of RA, lies at the left beside XMD1, and CEILING at the right. The
dummies have both heads on VSS, and LVS drops them as shorted devices.

The beta multiplier row holds XMD1 (nine fingers of 7 um at L 0.25) at the
left, then XMB1 to XMB4, XMA and XMB5 to XMB8. Each of the nine is four
fingers of 20 um at L 0.5 with its sources on the outer and middle stripes,
and all have their gate bars on top, so XMA sits at the centre of the eight
XMB units in the same orientation. The row is 20 um high, and XMD1's
fingers end level with the others' at the gate bars. The cascode (four
fingers of 5 um), the CASBIAS diodes, the start-up devices and the
power-down switches are in the small nfet row. XKUP, XKSENSE, XKICK and
XKOFF sit near the left end of that row, so that KICK, which the long XKUP
charges, stays short.

The pfet row holds only the mirror, because its units of two 1 um fingers
at L 4 are each 8.9 um wide. From the left they are XPA1, XPB1, XPO, XPB2
and XPA2, five alike units with the drain on the middle stripe, so XPO lies
on the centroid of both XPA and XPB, and then XPC. XPO's gate is PFILT, and
its gate pad is the only one in the row that does not drop into channel
two. The pfets of the start-up and of the release logic (XKUP, XPOFF,
XONBP, XNORPA and XNORPB) sit in an n-well island in the small nfet row,
between the start-up nfets and the release nfets, and face the upper
channel as the nfets do. The
island has its own n-well tap below its devices. Its VDDD rises in met1 to
a track of the upper channel, where it meets the pfet row's rail, which
drops at the left end of that row. The island's n-well keeps 0.4 um or
more from the nfet diffusions on either side, where 0.34 um is the rule.

M3 and M4 (nfet_01v8, 0.5/2) are one diffusion in the order TANKP, M3,
SAMPLE, M4, TANKN, in the substrate with body VSS, and mirror-symmetric
about their shared SAMPLE stripe. Their width of 0.5 um leaves no room for
two fingers each (the minimum width is 0.42 um), so they are not
interleaved, and their centroids lie 2.3 um apart along the row. Each gate
has its own bar above its finger. The SAMPLE stripe counts half to each
device in the schematic's as and ps.

The output gate filter lies above the pfet row. PFILT rises in met2 from
XPO's gate pad, over the row's n-well rail, to a met2 jumper that joins the
PFILT stripes of XPR and XBYP, which lie either side of it in the filter
row. PGATE reaches their outer stripes in met2 from the gate pads of XPB1
and XPB2, so neither net takes a channel track. XBYP's gate is contacted on
its far side, away from PFILT. XDR1 lies under XDR2 at the right of the
row, with its gate bar between the two and BYPM joining their right
stripes. RELEASE reaches XDR1's left stripe, and PRESET the gate of XDCLR,
in met3 risers from channel two that change to met2 in the pfet row, over
XPB2. XBYP and the XDR pair sit in two n-well fingers that rise from the
pfet row's well, and XDCLR with its substrate tap lies in the substrate
between them. Channel three carries VSS, which comes up the right edge
from the nfet rails, BYPG, and the short link from XPR's PFILT stripe to
the capacitors.

XPR (nfet_01v8_lvt, 0.42/10) lies in the substrate left of XBYP's n-well
finger, from x = 9.4 to 20.0, and is the one device of the filter row
with its gate bar below its diffusion. Its gate pad at the left end drops
in met1 onto the pfet row's VDDD rail, so the gate takes no track. A
substrate tap of its own, 0.8 x 0.41 um, lies beside that end and rises
in met1 to VSS in channel three. PGATE's jumper from XPB1 crosses XPR's
gate in met2 alone to its left stripe. The diffusion keeps 0.65 um from
XBYP's n-well, where 0.34 um is the rule. Its drawn junctions, a stripe
of 0.29 x 0.42 um at each end, are the schematic's ad, as, pd and ps.

XCF1, XCF2 and XDC (pfet_01v8_lvt, 10 x 10 um each) face down into channel
three from an n-well of their own, with their VDDD stripes on an n-well tap
rail at the top of the cell, which meets the pfet row's rail in met1 at
the left edge. XCF1's gate bar is joined to XCF2's in poly and li, and
XDC's is BYPG. Above the pfet row the cell uses no met3, because the core's
control lines cross it there. The wiring capacitance of the two filter
nodes in the core's extraction is listed below, with its largest terms.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Net
     - Wiring (fF)
     - Largest terms (fF)
   * - PFILT
     - 18.2
     - VDDD 11.1, VSS 3.3, VDD 1.8, PGATE 0.5, BYPG 0.3, CEILING 0.3, PRESET 0.3, ON 0.3
   * - BYPG
     - 9.9
     - VDDD 4.2, VSS 3.5, VDD 1.0, ON 0.6, PFILT 0.3, PRESET 0.1

Neither node has any term to TANKP, TANKN or SAMPLE, and PFILT has
0.01 fF to RELEASE. The terms to VDD, ON and PRESET come mostly from the
core's control lines, and the detector alone gives PFILT 15.6 fF and BYPG
8.2 fF. The figures are from `make extracted` with XPR drawn as the nfet.

The hold capacitor (cap_mim_m3_1, 25.5 x 25.5 um) lies over the right part
of the beta row and of the channel above it, and nothing under it uses
met3. Its met3 bottom plate reaches down over the tap rail of the beta
row, where six via stacks tie it to VSS outside the capm. BODY leaves the
upper channel in a via stack centred 2 um left of the plate and comes down
to the met4 top plate in a met4 strap 4.25 um wide.

7 hebvco_core
=============

7.1 Floor plan
--------------

hebvco_core is 150.0 x 140.0 um, from x = -75 to 75 about its vertical axis
and from y = 0 to 139.975. It holds the leaves as instances and draws only
the wiring between them. The tank is placed at the bottom with its axis on
the core's axis, so its bank, varactors and fixed MIMs stay symmetric about
it. The pair and the segment are placed at one origin and turned a quarter
(R270), so that the pair's row runs upright on the axis with its TANKP bus
5 um left of it and its TANKN bus 5 um right of it, right under the two
trunks. The segment's logic lies at the lower end of the island, 6.5 um
above the tank. The bias is turned the same way and placed on the SRC end
of the row at the top of the island, so SRC runs straight on in met3. The
buffer sits on the axis 2.5 um above the bias, with its gate columns
inside the trunks. vco_detector is placed mirrored in a slot right of the
island (x 15 to 75, y 53.55 to 135.5), so that its tank inputs and its hold
capacitor face the island and its sampler sees the same gradients as the
pair. Its lower rail lies just above the tank's VSS ring, as close as the
0.38 um psdm spacing allows. The PRESET line from the bias lies partly
over the n-well rail of its pfet row, and the other four lines over its
filter row. The slot's edge is 6.7 um from the island's deep n-well, which
is more than the deep n-well spacing of 6.3 um, and the detector itself
has none.

The second hold capacitor, xhold (cap_mim_m3_1, 22.5 x 52.5 um, x 51.8 to
74.3, y 0.5 to 53.0), fills the room right of the tank and under the
detector. Its capm keeps 1.38 um from the tank's met3, which is more than
the 1.34 um that Magic asks from unrelated met3, and its met3 plate keeps
0.5 um from the core's right edge.

The placements are listed below, in the core's coordinates.

.. list-table::
   :header-rows: 1
   :widths: 18 14 20 48

   * - Instance
     - Turn
     - Origin (um)
     - Extent (um)
   * - vco_tank
     - R0
     - 0, 0
     - x -50.42 to 50.42, y 0 to 53.52
   * - vco_pair
     - R270
     - -2.5, 107.6
     - x -9.00 to 8.81, y 68.89 to 113.60
   * - vco_segment
     - R270
     - -2.5, 107.6
     - x -5.90 to 5.90, y 60.03 to 80.86
   * - vco_bias
     - R270
     - -1.7, 124.125
     - x -3.03 to 9.92, y 112.98 to 124.55
   * - vco_buffer
     - R0
     - 0, 126.575
     - x -6.30 to 6.30, y 127.05 to 139.18
   * - vco_detector
     - M90
     - 71.34, 53.55
     - x 15.25 to 71.34, y 53.73 to 135.02

7.2 Routes
----------

TANKP and TANKN run as a mirrored pair of trunks in met4 and met5, each
4.8 um wide, from 1.2 to 6.0 um either side of the axis. They start on the
tank's met4 pins at y = 52.32 and end at the top edge, with a via4 every
1.6 um (162 cuts a trunk). Over the island a met3 strip covers each drain
bus for its 35.2 um, joined to the bus by 348 via2 cuts and to the trunk by
348 via3 cuts, so the drains join their trunk along the whole row. The
buffer's met4 gate columns lie inside the trunks.

SRC leaves the pair's strap and enters the bias's met3 plate, which
overlaps the pair's SRC pin by 0.5 um. The footer's VSS rail is covered for
its whole length by a met1 plate 10.5 um wide (x -13.0 to -2.49), which
carries 666 via1 cuts to a met2 plate and 106 via2 and 106 via3 cuts to a
met4 plate 10.9 um high that runs to the VSS pin at the left edge. The met2
and met3 of this plate are kept out from under the TANKP trunk, so that it
loads both tank nodes alike.

BODY leaves the right side of the island's tap ring in met2 at y = 90.6,
rises to met4 beside the detector and runs in met4 over the hold
capacitor's top plate to the detector's BODY pin. From that top plate
BODY goes on to xhold in met4, 1 um wide: down at x = 39.5 to y = 62,
across the detector's resistor array to x = 61.5 and down onto xhold's
top plate, 50 um in all. It crosses no trunk and keeps about 10 um from
the tank's met4. xhold's met3 plate rises in three tabs to the
detector's lower rail, where via stacks tie it to VSS.

TANKN runs in met2 from its bus, which is drawn on in met2 up to the
line, straight to the detector's pin at y = 108.55. TANKP leaves its met3
strip above the end of the row in met2 at y = 109.25, drops in met3 at
x = 11.5 past the TANKN line and enters its pin at y = 107.95 in met2.

Five met3 lines cross over the bias and on over the detector: PRESET
(y = 117.16), VDDD (118.6), VPRE (120.63), ON (122.2) and VDD (123.63).
PRESET and ON enter from the left edge in met2. ON also runs down in met2
at x = -16 to the segment's pad, and up in met2 from the bias's pad to the
buffer's. VDD drops to the divider's upper head and runs on in met1 over
the right side of the island's n-well ring. ON, VPRE and PRESET drop to
the detector's right edge in met2 columns at x = 74.04, 73.14 and 72.24,
the lowest pin in the outermost column, and VDD and VDDD drop to its VDD
stub and to its pfet row's rail in met2 and met1. VSS reaches the
detector's lower rail in met1 at x = 25, 35 and 45 from the tank's ring
just below it.

On the left side, VDD and VDDD run up in met3 (2 um) from met4 feeds into
the tank's driver rails, and B2 runs from the tank's input column in met4
and then met3 to the segment's pad. VSS runs down in met4 from the
footer's plate to the tank's ring, and the segment's VSS rail drops to the
ring in met1.

7.3 Route resistance
--------------------

The resistance of the drawn routes is computed from the drawn geometry
with the PDK's sheet resistances (0.125 ohm/sq for met1 and met2, 0.047 for
met3 and met4, 0.029 for met5) and cut resistances (4.5 ohm a via1, 3.41 a
via2 or via3, 0.38 a via4). Stacked met4 and met5 give 0.0179 ohm/sq. The
extraction is capacitance only, so these figures must be added at the
level above. The TANKP route and the TANKN route are mirror images and
have the same figures, which are listed below.

.. list-table::
   :header-rows: 1
   :widths: 52 28 20

   * - Piece of each trunk
     - Drawn size
     - Resistance (ohm)
   * - tank pin (y 52.92) to the lower end of the drain bus (y 72.70)
     - 19.78 x 4.8 um, 4.12 sq
     - 0.074
   * - along the drain bus (y 72.70 to 107.90)
     - 35.20 x 4.8 um, 7.33 sq
     - 0.131
   * - upper end of the drain bus to the top pin (y 139.18)
     - 31.28 x 4.8 um, 6.52 sq
     - 0.117
   * - drain bus to trunk
     - 348 via2 and 348 via3 cuts
     - 0.020
   * - tank pin to top pin
     - 86.26 x 4.8 um, 17.97 sq
     - 0.322
   * - drains to top pin (far end of the bus, half the bus)
     -
     - 0.203
   * - drains to tank pin (half the bus)
     -
     - 0.159

The drain current enters the bus evenly along the row, so half of the
bus's resistance is counted for the drain at its far end.

The SRC path from the pair's sources through the footer to the VSS pin is
listed below, in the order the current flows. The leaves' pieces are those
of section 5. The footer's rail is no longer in series, because the core's
met1 plate covers it where the source columns meet it.

.. list-table::
   :header-rows: 1
   :widths: 52 28 20

   * - Piece
     - Drawn size
     - Resistance (ohm)
   * - pair straps, met3 to the SRC pin, vias
     - section 5
     - 0.24
   * - bias met3 plate, 8 via2, met2, 10 via1
     - section 5
     - 0.93
   * - footer drain met1
     - 3.7 x 0.26 um
     - 0.89
   * - footer channel
     - W 7 um, L 0.15 um
     - 99 to 335 (device)
   * - footer sources to the rail
     - 2 columns 1.2 x 0.26 um
     - 0.29
   * - core met1 plate, rail to the via1 array
     - 4.2 um across, 11.3 um wide
     - 0.05
   * - 666 via1, met2 plate, 106 via2, 106 via3
     - 6.4 x 11.3 um and 6.4 x 3.0 um
     - 0.07
   * - met4 plate to the VSS pin
     - 64.2 x 10.9 um, 5.88 sq
     - 0.28
   * - total without the channel
     -
     - 2.75

BODY runs 7.0 um in met2, 0.5 um wide, from the tap ring (x = 6.51) to a
via stack at x = 13.5, and 15.3 um in met4, 1 um wide, to the centre of
the detector's BODY pin, 22.3 um in all. With one via1 cut on the ring and
one via2 and one via3 cut in the stack, that is 1.75 ohm of met2, 0.72
ohm of met4 and 11.3 ohm of vias, 13.8 ohm in all. The route on to xhold
adds 50 squares of met4, 2.4 ohm. BODY carries only leakage and the
detector's hold current.

8 Ports
=======

Every port is labelled on metal in the cell's top level, with its pin shape
on the same layer. The ports and where each is reached are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 50

   * - Cell
     - Port
     - Layer
     - Place
   * - vco_tank
     - TANKP, TANKN
     - met4
     - mirrored pair at the top edge, 4.8 um wide, 1.2 um either side of the axis
   * -
     - VTUNE
     - met3
     - track across the lower edge of the cell, 2.0 um above it
   * -
     - B2, B1, B0
     - met1
     - lower edge, left of centre, 3.2 um apart
   * -
     - VDD, VDDD
     - met2
     - n-well rails of the drivers, lower left
   * -
     - VSS
     - met2
     - tap ring, lower edge
   * - vco_buffer
     - TANKP, TANKN
     - met4
     - top edge, above each input device
   * -
     - OUTP, OUTN
     - met2
     - drain buses, between each input device and its load
   * -
     - ON
     - met2
     - below the enable switch
   * -
     - VDD
     - met1
     - rail across the top
   * -
     - VDDD
     - met2
     - stub at the upper right, with no device on it
   * -
     - VSS
     - met1
     - rail across the bottom
   * - vco_pair
     - TANKP, TANKN
     - met2
     - lower and upper buses, which also run through the segment's bay
   * -
     - SRC
     - met3
     - left edge, 3.4 um high, 0.8 um above the bottom of the row
   * -
     - BODY
     - met1
     - tap ring inside the n-well ring
   * -
     - VDD
     - met1
     - n-well ring
   * - vco_segment
     - TANKP, TANKN
     - met2
     - the bay's buses, on the pair's buses in hebvco_core
   * -
     - BODY
     - met1
     - right end of the lower BODY strip
   * -
     - ON, B2
     - met2
     - pads on the NAND's inputs
   * -
     - VDDD, VSS
     - met1
     - n-well rail and substrate rail of the logic
   * - vco_bias
     - SRC
     - met3
     - right edge, 3.4 um high
   * -
     - VPRE, ON, PRESET
     - met2
     - pads on the divider tap and on the two gate bars
   * -
     - VDD
     - met1
     - upper head of the first divider unit
   * -
     - VDDD
     - met2
     - stub above the footer, with no device on it
   * -
     - VSS
     - met1
     - rail across the bottom
   * - vco_detector
     - TANKP, TANKN
     - met2
     - right edge, TANKP 54.4 um and TANKN 55.0 um above the bottom
   * -
     - BODY
     - met4
     - 4 x 21.5 um on the hold capacitor's top plate
   * -
     - VPRE, PRESET, ON
     - met2
     - left edge, 55.0, 54.4 and 53.8 um above the bottom
   * -
     - VDDD
     - met1
     - n-well tap rail across the top of the pfet row
   * -
     - VSS
     - met1
     - tap rail across the bottom
   * -
     - VDD
     - met2
     - stub at the left, above the pfet row's rail, with no device on it

   * - hebvco_core
     - TANKP, TANKN
     - met5
     - top edge, on the trunks, 4.8 um wide, 1.2 um either side of the axis
   * -
     - OUTN, OUTP
     - met3
     - top edge, 0.5 um wide, 4.65 um either side of the axis
   * -
     - VTUNE
     - met3
     - the tank's VTUNE track, 2.0 um above the lower edge, labelled on the axis
   * -
     - B2, B1, B0
     - met1
     - lower edge, the tank's pins at x = -39.9, -36.7 and -33.5
   * -
     - ON, PRESET
     - met2
     - left edge, 0.5 um wide at y = 122.2 and 117.16
   * -
     - VDD
     - met3
     - left edge, 1 um wide at y = 123.63
   * -
     - VDDD
     - met4
     - left edge, 1 um wide at y = 10.25
   * -
     - VSS
     - met4
     - left edge, y 113.1 to 124.0, the footer's plate

9 Verification
==============

Each drawn cell has its own sign-off configuration of kind analog with the
five corners of the specification, DRC in the PDK's KLayout and Magic
decks, LVS, extraction and one row of its own, which is judged on the
extracted cell. The results below are from `signoff run` of each
configuration after `make layout`. Mismatch was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 36

   * - Cell
     - Row
     - Limit
     - Extracted, over the five corners
   * - vco_tank
     - band.uncovered_mhz
     - at most 0 MHz
     - 0 at every corner
   * - vco_buffer
     - drive.out_vpp
     - at least 0.9 V
     - 1.098 (slow_hot) to 1.503 V (fast_cold)
   * - vco_pair
     - bias.drain_ma
     - 0.15 to 3.0 mA
     - 0.231 (slow) to 2.007 mA (fast)
   * - vco_segment
     - switch.isolation_db
     - at least 40 dB
     - 139.1 (slow_hot) to 150.3 dB (fast_cold)
   * - vco_bias
     - footer.ron_ohm
     - at most 400 ohm
     - 99.2 (fast_cold) to 335.4 ohm (slow_hot)
   * - vco_detector
     - ceiling.body_v
     - 0.30 to 0.38 V
     - 0.327 (fast_cold) to 0.357 V (slow_hot)
   * - hebvco_core
     - bias.pair_ma
     - 0.45 to 3.0 mA
     - 0.856 (slow) to 2.671 mA (fast_cold)

The band testbench takes the AC resonance of the tank alone with the coil
model, and fixed capacitors stand for the rest of the core. Its cpair of
595 fF a side is the budget of the pair and its segment. A fixed budget
follows neither the transistor corner nor the swing, so this band moves
over the five corners two to five times as far as the tune bench's band on
the extracted core, and at the crossings of passives against transistors
it moves the wrong way. The specification's band rows are therefore judged
by the tune bench at the five corners and by the band_ends bench at the
crossings (signoff/hebvco_crossings.toml), both on the oscillating
extracted core. The band edges of this testbench are given below (code 0
with VTUNE at VDD - 0.1 V, and code 7 with VTUNE at 0.1 V), from `signoff
sim` on the tank's extraction with the 5.8 um unit, the 18 x 5.8 um
varactor and the 14.85 um fixed MIM, the crossings through
bench/crossings.toml.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner, netlist
     - Code 7, 0.1 V (GHz)
     - Code 0, VDD - 0.1 V (GHz)
     - Uncovered (MHz)
   * - typical, schematic
     - 2.255
     - 2.773
     - 0
   * - typical, extracted
     - 2.193
     - 2.648
     - 0
   * - slow, extracted
     - 2.152
     - 2.588
     - 0
   * - slow_hot, extracted
     - 2.144
     - 2.586
     - 0
   * - fast, extracted
     - 2.245
     - 2.707
     - 0
   * - fast_cold, extracted
     - 2.244
     - 2.710
     - 0
   * - fast_low_hot, extracted
     - 2.274
     - 2.701
     - 0
   * - fast_low_cold, extracted
     - 2.281
     - 2.704
     - 0
   * - slow_high_hot, extracted
     - 2.117
     - 2.592
     - 0
   * - fast_passives_high, extracted
     - 2.112
     - 2.596
     - 0
   * - fast_passives_high_cold, extracted
     - 2.111
     - 2.598
     - 0
   * - slow_passives_low, extracted
     - 2.293
     - 2.699
     - 0
   * - slow_passives_low_hot, extracted
     - 2.283
     - 2.697
     - 0

The buffer testbench drives the inputs with a 2 V p-p differential sine at
2.44 GHz through 50 ohm a side, with 20 fF on each output. At typical it
gives 1.318 V p-p and 0.48 mA on the extracted cell and 1.342 V p-p on the
schematic.

The pair testbench holds both tank nodes at VDD, SRC at 0.1 V and BODY at
0.2 V, and reads the drain current of M1. The schematic spans 0.234 mA
(slow) to 1.998 mA (fast), wider than a factor of two either side of the
0.929 mA at typical, so the bounds are set a factor of 1.5 outside the
schematic's extremes. The segment testbench holds the tank nodes at VDD and
BODY at 0.2 V with ON high, and compares the segment's current with B2 high
to that with B2 low. The bias testbench drives 2 mA into SRC with ON high
and PRESET low, and a second copy with PRESET high prints the preset ratio.
The figures of these testbenches are listed below, from `signoff sim` at
each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 12 12 12 12

   * - Netlist
     - Figure
     - typical
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - schematic
     - bias.drain_ma
     - 0.929
     - 0.234
     - 1.998
     - 0.354
     - 1.988
   * - extracted
     - bias.drain_ma
     - 0.929
     - 0.231
     - 2.007
     - 0.350
     - 1.999
   * - extracted
     - switch.on_ma
     - 0.216
     - 0.115
     - 0.324
     - 0.116
     - 0.358
   * - schematic
     - footer.ron_ohm
     - 135.8
     - 208.7
     - 121.8
     - 329.6
     - 99.4
   * - extracted
     - footer.ron_ohm
     - 135.8
     - 210.9
     - 121.5
     - 335.4
     - 99.2
   * - extracted
     - footer.preset_ratio
     - 0.406
     - 0.406
     - 0.406
     - 0.407
     - 0.405

The extracted figures differ from the schematic's by up to 2 %, because
Magic extracts one device a finger where the schematic gives nf. With the
segment's footer open (B2 low) the current is under 13 pA at every corner.

The detector testbench holds both tank nodes at VDD, raises ON and PRESET
at 20 ns and releases the preset at 300 ns, and takes BODY's mean over 1.2
to 1.3 us, when BODY rests on the ceiling. The level is listed below, from
`signoff sim` of the schematic and from the sign-off run of the extracted
cell.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 12 12 12 12

   * - Netlist
     - Figure
     - typical
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - schematic
     - ceiling.body_v
     - 0.3392
     - 0.3297
     - 0.3472
     - 0.3552
     - 0.3272
   * - extracted
     - ceiling.body_v
     - 0.3394
     - 0.3346
     - 0.3468
     - 0.3567
     - 0.3270

The extracted level is within 0.4 mV of the schematic's at typical, fast
and fast_cold, 1.5 mV higher at slow_hot and 4.9 mV higher at slow. The
drawn resistors extract as res_high_po_0p35, the PDK's card for that
width, in place of the generic res_high_po of the schematic. The
extracted figures are from the sign-off run with XPR drawn as the lvt
nfet, and are those of the PMOS first drawn to four digits. The bypass
holds PFILT on PGATE until about 0.7 us after the release, which leaves
XPR alone for 0.2 us before this window. The schematic's figures were
taken with the PMOS.

The design testbench of the ceiling (bench/ceiling.spice) was run at the
five corners with ``signoff sim`` on a copy of the macro's configuration
that lists the detector as drawn, against the same testbench on the
schematic. Its figures are below. They are from the detector as first
drawn, with the ceiling core at a quarter of its present width and one
hold capacitor, and were not repeated. The error is the tap's distance from its
level 250 ns after ON, 10 ns before the release.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 14 14 14

   * - Corner
     - Netlist
     - Level (V)
     - Error (mV)
     - Drift (mV)
     - Hold pole (ns)
     - BODY max (V)
   * - typical
     - schematic
     - 0.3395
     - -0.1
     - -0.4
     - 148
     - 0.339
   * -
     - extracted
     - 0.3395
     - 0.1
     - -1.4
     - 155
     - 0.339
   * - slow
     - schematic
     - 0.3301
     - 1.0
     - -4.5
     - 199
     - 0.330
   * -
     - extracted
     - 0.3264
     - 10.0
     - -26.0
     - 207
     - 0.326
   * - fast
     - schematic
     - 0.3456
     - -3.9
     - -0.2
     - 100
     - 0.358
   * -
     - extracted
     - 0.3470
     - -3.7
     - -0.5
     - 107
     - 0.359
   * - slow_hot
     - schematic
     - 0.3569
     - 0.2
     - -1.5
     - 165
     - 0.357
   * -
     - extracted
     - 0.3547
     - 2.0
     - -9.6
     - 173
     - 0.355
   * - fast_cold
     - schematic
     - 0.3255
     - -1.8
     - -0.2
     - 125
     - 0.357
   * -
     - extracted
     - 0.3277
     - -1.6
     - -0.8
     - 132
     - 0.358

The drawn reference starts more slowly at slow, where the tap is still
10 mV above its level at the release, against 1 mV on the schematic. The
wiring adds about 18 fF to PGATE and 14 fF to CASBIAS. BODY's maximum in
this testbench is still its settled level at every corner.

The wake and detector testbenches of the macro were run with ``signoff
sim``, one corner at a time, on the core's extraction with XPR drawn as the
lvt nfet. The wake testbench runs its main setting (code 3, mid VTUNE) and
the weakest one (code 7, VTUNE 0.1 V), and the detector testbench code 4 at
mid VTUNE without mismatch. The figures are below. Every row that these
runs judge at its own corners is met. The sign-off row on enabled power is
judged at typical only.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - typical
     - slow
     - slow_hot
     - fast_cold
   * - wake.settle_ns
     - 318.9
     - 511.1
     - 537.7
     - 328.9
   * - wake.start_ns
     - 59.4
     - 99.8
     - 130.5
     - 54.8
   * - wake.settle_ns, code 7, 0.1 V
     - 302.2
     - 160.3
     - 170.0
     - 119.4
   * - wake.start_ns, code 7, 0.1 V
     - 61.0
     - 133.0
     - 160.6
     - 55.4
   * - wake.ready_cycles
     - 47.573
     - 47.576
     - 47.575
     - 47.572
   * - wake.ready_swing_error_pct
     - 0.002
     - 0.020
     - 0.169
     - 0.002
   * - wake.ready_freq_error_ppm
     - 6.0
     - 19.8
     - 95.7
     - 5.9
   * - wake.settled_drift_ppm
     - 5.0
     - 6.2
     - 15.8
     - 2.2
   * - wake.ripple_pct
     - 0.023
     - 0.036
     - 0.043
     - 0.022
   * - wake.drain_peak_v
     - 1.252
     - 1.033
     - 0.983
     - 1.526
   * - wake.body_max_v
     - 0.354
     - 0.336
     - 0.358
     - 0.361
   * - wake.power_mw
     - 2.135
     - 1.229
     - 1.071
     - 3.390
   * - detector.body_max_v
     - 0.345
     - 0.332
     -
     -

At slow, where BODY rests on the ceiling, the filter with the PMOS
resistor first drawn gave wake.settle_ns 741.2, wake.ready_freq_error_ppm
235.5 and wake.settled_drift_ppm 44.8 on the same testbench, against 511.1,
19.8 and 6.2 with the nfet. At slow_hot the drift fell from 20.6 to 15.8
ppm and the frequency error from 115.4 to 95.7 ppm, while typical and
fast_cold moved by under 4 ppm.

The noise testbench was run the same way at typical and slow_hot on the
core's extraction with XPR drawn as the lvt nfet. It now releases the
preset 300 ns after ON and judges BODY after the filter's bypass opens, so
it gives a figure at typical as well. Its figures are listed below with
those of the schematic at typical, which were taken with the PMOS
resistor and the earlier release at 150 ns. Every row is met. The goal of
-115 dBc/Hz in all at typical is missed by 0.11 dB.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical, schematic
     - typical, extracted
     - slow_hot, extracted
   * - noise.pn_1mhz_dbc
     - -117.69
     - -117.90
     - -114.46
   * - noise.kbody_mhz_per_v
     - -111.2
     - -97.9
     - -81.4
   * - noise.body_noise_1mhz_nv
     - 18.56
     - 18.39
     - 18.51
   * - noise.pn_body_1mhz_dbc
     - -116.72
     - -117.90
     - -119.45
   * - noise.pn_total_1mhz_dbc
     - -114.17
     - -114.89
     - -113.26

The core testbench holds the tank nodes at VDD through the coil model,
whose halves are 3.19 ohm at DC, with ON high, PRESET and the band bits low
and VTUNE at VDD/2, and reads the current into the coil's centre tap. With
B2 low that is the pair's current through the footer. The figures below
are from `signoff sim` of the schematic and from the sign-off run of the
drawn core, with the detector placed.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 12 12 12

   * - Netlist
     - Figure
     - typical
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - schematic
     - bias.pair_ma
     - 1.560
     - 0.861
     - 2.084
     - 0.895
     - 2.662
   * - extracted
     - bias.pair_ma
     - 1.560
     - 0.856
     - 2.090
     - 0.891
     - 2.671

The capacitance that the core's extraction puts on the four routed nodes
is listed below, as the sum of the C lines on each net. The extraction is
flat, so the sum holds the leaves' own wiring too. The last column is the
part added by the core, against the sum of the leaves extracted alone.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Net
     - Core (fF)
     - Largest terms (fF)
     - Added by the core (fF)
   * - TANKP
     - 201.0
     - VSS 86.0, SRC 24.5, TANKN 19.7
     - 39.6
   * - TANKN
     - 197.6
     - VSS 84.0, SRC 23.9, TANKP 19.7
     - 35.7
   * - BODY
     - 302.0
     - VSS 175.8, VDD 78.7, TANKP 15.8
     - 112.2
   * - SRC
     - 55.9
     - TANKP 24.5, TANKN 23.9, BODY 4.0
     - 12.5

The trunks add about 37 fF to each tank node, of which 8.7 fF lies
between the two trunks. TANKP carries 3.5 fF more than TANKN, mostly
because its line to the detector is longer and crosses the end of the
row. Of BODY's 112 fF from the core, all but 0.4 fF came with xhold's top
plate and its met4 route, against xhold's own 2.36 pF. The figures are
from the core's extraction by `make extracted` with xhold and the output
gate filter drawn.

The pictures doc/vco_tank.png, doc/vco_buffer.png, doc/vco_pair.png,
doc/vco_segment.png, doc/vco_bias.png, doc/vco_detector.png and
doc/hebvco_core.png are drawn from the GDS by `make pictures`
(layout/render.py), with the implant and marker layers and the core's
outline hidden.
