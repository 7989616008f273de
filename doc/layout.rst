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
width. The schematics carry these figures as their as, ad, ps and pd, and
have no estimated wire capacitors, because the extraction of the layout
replaces them. The side of the fixed tank MIM is ``FIXED_MIM_SIDE`` at the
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

vco_pair, vco_bias, vco_detector, the pair segment and hebvco_core are not
drawn yet.

2 vco_tank
==========

The cell is mirror-symmetric about its vertical axis, with TANKP on the left
half and TANKN on the right. The capacitors fill the upper 18 um. From the
axis outwards each half holds the bit 0 unit, the two bit 1 units, the 2 x 2
bit 2 units and the fixed MIM. Each bit's units share one met3 bottom plate,
and the met4 top plates of a half are joined by a met4 bus above the bank.
Met4 covers only the capacitors and their straps, because Magic adds met4 to
met3 coupling wherever met4 lies over a plate.

Below the bank, the three floating bank switches are stacked on the axis
with the MSB lowest. The odd stripes of each switch join BP on a met2 bus
to the left and the even stripes join BN on a bus to the right, and a met3
tab takes each bus up to its plate. Each stripe carries met1 only over its
own bus, so that BP and BN metal never run side by side. A substrate tap
lies under each switch's gate bar.

Each plate resistor is two 25 um res_high_po segments in series, upright
under its bit's plate and joined at their lower heads. The upper head of
segment a meets the plate's met3 tab, and that of segment b runs down in
met1 over its own segment to the NB track at the bottom of the cell. The
varactors lie under the fixed MIMs, with their gate bars on top stacked up
to the met4 top plate and their stripes on a met2 VTUNE bus. The nine
switch drivers are in the lower left corner: stages a and b in an n-well on
VDDD, and stage c in a separate n-well on VDD. A substrate tap ring with a
met2 rail runs round the cell and carries the fixed MIMs' bottom plates.

3 vco_buffer
============

The input devices sit either side of the enable switch in one row, with
their gate bars on top stacked to met4 and their drains on met2 buses out
to the poly loads at the sides. A met2 tail bus joins both sources to the
enable switch's drain. The loads are res_high_po of 1 x 3 um with two
contact slots a head, and their upper heads meet the VDD rail in met1. VDDD
has no device in the buffer and is a labelled met2 stub for the level
above.

4 Ports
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

5 Verification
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

The band testbench takes the AC resonance of the tank alone with the coil
model, and fixed capacitors stand for the rest of the core. Its cpair of
515 fF a side is the budget of the longer pair and its segment, set where
the extracted band has equal margins at the slow top and the fast bottom.
The band edges are given below (code 0 with VTUNE at VDD - 0.1 V, and code
7 with VTUNE at 0.1 V), from `signoff sim` of that testbench.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner, netlist
     - Code 7, 0.1 V (GHz)
     - Code 0, VDD - 0.1 V (GHz)
     - Uncovered (MHz)
   * - typical, schematic
     - 2.280
     - 2.722
     - 0
   * - typical, extracted
     - 2.239
     - 2.643
     - 0
   * - slow, extracted
     - 2.174
     - 2.566
     - 0
   * - slow_hot, extracted
     - 2.168
     - 2.565
     - 0
   * - fast, extracted
     - 2.314
     - 2.722
     - 0
   * - fast_cold, extracted
     - 2.312
     - 2.724
     - 0

The buffer testbench drives the inputs with a 2 V p-p differential sine at
2.44 GHz through 50 ohm a side, with 20 fF on each output. At typical it
gives 1.318 V p-p and 0.48 mA on the extracted cell and 1.342 V p-p on the
schematic.

The pictures doc/vco_tank.png and doc/vco_buffer.png are drawn from the GDS
by `make pictures` (layout/render.py), with the implant and marker layers
hidden.
