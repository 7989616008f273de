.. ==============================================================================
.. tank.rst    Tank, band and buffer figures
.. ==============================================================================

=========================
hebvco tank and buffer
=========================

1 Design
========

The tank (vco_tank) sits across TANKP and TANKN beside the coil model. Each
side carries an inversion-mode nfet_01v8 varactor with its gate on the tank
and its source and drain on VTUNE, a fixed cap_mim_m3_1 capacitor to VSS, and
three bank capacitors that a floating nfet_01v8 switch joins to the other
side. The tank nodes sit at VDD through the coil, so a higher VTUNE depletes
the varactor and raises the frequency, and a higher band code adds
capacitance.

The bank switch gates are driven to VDDD by two inverters on VDDD. A third
inverter, on VDD, holds the bottom plates of an off bit at VDD through
res_high_po resistors and pulls those of an on bit to VSS. The off switch
therefore stays under 1.8 V from drain to gate at full swing and its
junctions stay reverse biased.

The buffer (vco_buffer) is a differential common-source pair of nfet_01v8
with its gates on the tank, res_high_po loads to VDD and an nfet_01v8 enable
switch gated by ON at VDDD. With ON low it draws only leakage and its
outputs rest at VDD.

The devices are listed below. Every bank bit has the same Q because its
switch width scales with its capacitance.

.. list-table::
   :header-rows: 1
   :widths: 24 28 48

   * - Device
     - Kit cell
     - Size
   * - Varactor, each side
     - nfet_01v8
     - W 104.4 um (18 x 5.8 um), L 0.5 um
   * - Fixed capacitor, each side
     - cap_mim_m3_1
     - 14.85 x 14.85 um, 0.45 pF
   * - Bank unit
     - cap_mim_m3_1
     - 5.8 x 5.8 um, 71 fF; bit k has 2^k units on each side
   * - Bank switches B0, B1, B2
     - nfet_01v8
     - W 22.5, 45 and 90 um, L 0.15 um
   * - Plate bias, two per bit
     - res_high_po
     - two 0.35 x 25 um segments in series, about 50 kohm
   * - Switch drivers
     - nfet_01v8, pfet_01v8
     - W 0.65 and 1.0 um, L 0.15 um
   * - Buffer inputs
     - nfet_01v8
     - W 16 um (4 x 4 um), L 0.15 um
   * - Buffer enable
     - nfet_01v8
     - W 4 um, L 0.15 um
   * - Buffer loads
     - res_high_po
     - 1 x 3 um, about 1.35 kohm

2 Ports
=======

The ports of the two cells are listed below in their subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Cell
     - Port
     - Function
   * - vco_tank
     - TANKP, TANKN
     - tank nodes, at VDD through the coil
   * -
     - VTUNE
     - varactor control, 0.1 V to VDD - 0.1 V in use
   * -
     - B2, B1, B0
     - band code at VDDD levels, B2 the MSB
   * -
     - VDD, VDDD, VSS
     - plate bias supply, switch driver supply, ground
   * - vco_buffer
     - TANKP, TANKN
     - buffer inputs
   * -
     - OUTP, OUTN
     - carrier outputs, 20 fF load each
   * -
     - ON
     - enable at VDDD levels
   * -
     - VDD, VDDD, VSS
     - load supply, unused, ground

3 Band and loss
===============

The figures in this section, and in sections 4 and 5, are those of the first
circuit's tank testbench, which ran an AC analysis of the coil, the tank and
the buffer with a differential current probe. That testbench has been
replaced by bench/tank_band.spice, the drawn tank's own band bench (with
fixed capacitors for the rest of the core, Rp and overlap included), and by
bench/buffer_drive.spice for the buffer. The resonance is
taken where the differential impedance turns real, and Rp is its real part
there. The pair, detector and core wiring are fixed capacitors in that
bench. The pair's 50 fF per side was measured on vco_pair (two 20 um
nfet_01v8_lvt) driven with 1 V p-p in antiphase on each side, and the
detector and wiring add 5 fF and 15 fF on each side.

The resonance at every code and VTUNE end is given below, from the tank
testbench on the schematic at each corner, with the fixed MIM at 24.2 um as
it was before it was reduced to 17.5 um for the longer pair. Lo is VTUNE at 0.1 V and hi is
VTUNE at VDD - 0.1 V.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Code
     - typical lo (GHz)
     - typical hi (GHz)
     - slow lo (GHz)
     - slow hi (GHz)
     - fast lo (GHz)
     - fast hi (GHz)
   * - 0
     - 2.517
     - 2.644
     - 2.429
     - 2.516
     - 2.623
     - 2.786
   * - 1
     - 2.471
     - 2.591
     - 2.381
     - 2.463
     - 2.579
     - 2.734
   * - 2
     - 2.427
     - 2.540
     - 2.335
     - 2.412
     - 2.536
     - 2.683
   * - 3
     - 2.386
     - 2.493
     - 2.293
     - 2.365
     - 2.496
     - 2.635
   * - 4
     - 2.344
     - 2.446
     - 2.250
     - 2.318
     - 2.455
     - 2.588
   * - 5
     - 2.307
     - 2.404
     - 2.211
     - 2.276
     - 2.419
     - 2.545
   * - 6
     - 2.271
     - 2.363
     - 2.174
     - 2.236
     - 2.383
     - 2.504
   * - 7
     - 2.237
     - 2.325
     - 2.140
     - 2.199
     - 2.350
     - 2.465

The differential Rp at the same settings is given below, from the same runs.
It includes the coil, whose Rp alone is 920 ohm at 2.44 GHz and rises with
frequency.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Code
     - typical lo (ohm)
     - typical hi (ohm)
     - slow lo (ohm)
     - slow hi (ohm)
     - fast lo (ohm)
     - fast hi (ohm)
   * - 0
     - 869
     - 948
     - 825
     - 879
     - 934
     - 1038
   * - 1
     - 837
     - 910
     - 790
     - 838
     - 905
     - 1001
   * - 2
     - 804
     - 870
     - 754
     - 798
     - 870
     - 958
   * - 3
     - 778
     - 839
     - 725
     - 765
     - 845
     - 928
   * - 4
     - 745
     - 801
     - 692
     - 728
     - 810
     - 885
   * - 5
     - 723
     - 775
     - 668
     - 702
     - 789
     - 860
   * - 6
     - 699
     - 748
     - 643
     - 674
     - 764
     - 830
   * - 7
     - 680
     - 726
     - 623
     - 652
     - 746
     - 808

Rp lies above the budgeted 625 to 750 ohm in the upper half of the band,
because the coil's Q rises with frequency, and falls to 623 ohm at the slow
corner at code 7 with VTUNE at 0.1 V.

4 Coverage
==========

Coverage is the length of 2.38 to 2.50 GHz that no code reaches between its
two VTUNE ends, sampled every 0.5 MHz. Overlap is the smallest shared range
of two adjacent codes, against the narrower of their two ranges. Both are
small-signal figures from the tank testbench on the schematic, given below.
The specification's rows on both are judged by the tune testbench, on the
oscillating core.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Corner
     - Band (GHz)
     - Top margin (MHz)
     - Bottom margin (MHz)
     - Uncovered (MHz)
     - Overlap (%)
   * - typical
     - 2.237 to 2.644
     - 144
     - 143
     - 0
     - 58.9
   * - slow
     - 2.140 to 2.516
     - 16
     - 240
     - 0
     - 37.4
   * - fast
     - 2.350 to 2.786
     - 286
     - 30
     - 0
     - 69.1

The top margin is the distance of the highest setting above 2.50 GHz, and
the bottom margin that of the lowest setting below 2.38 GHz.

5 Buffer
========

The tank testbench also drives the tank with a sine current at the resonance
of code 3 at mid VTUNE, with an amplitude of 1/Rp for a 2 V p-p differential
swing, and reads the buffer's mean current from VDD and its differential
output into 20 fF per side. The figures are given below, from the tank
testbench on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Tank swing (V p-p)
     - Buffer current (mA)
     - Output swing (V p-p)
   * - typical
     - 1.97
     - 0.49
     - 1.33
   * - slow
     - 1.96
     - 0.35
     - 1.14
   * - fast
     - 1.98
     - 0.60
     - 1.45

Note that the buffer has no tail source, so its current rises with the
square of the tank swing.

6 Phase-noise estimate
======================

ngspice has no periodic noise analysis, so the phase noise is a Leeson
estimate. The noise testbench (bench/noise.spice) holds an open-loop copy of
the core at code 3 and mid VTUNE, whose pair cannot regenerate. Its AC run
gives the tank's resonance, Rp and Q (from the phase slope), and its .noise
run gives the pair's noise current density across the tank at the DC
operating point. An oscillating copy, with BODY held at 0.20 V, gives the
settled swing and frequency over the last 20 ns of a 140 ns transient that
starts from the coil's noise. The post script (measure.leeson) forms the
estimate as follows::

   L(df) = 10 log10( (2 F k T / Ps) (1 + (f0 / (2 Q df))^2) )

with F = 1 + Sactive Rp / (4 k T), Ps = (Vpp / 2)^2 / (2 Rp) and df = 1 MHz.

The estimate is given below, from the noise testbench on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - typical
     - slow
     - fast
   * - Open-loop resonance (GHz)
     - 2.485
     - 2.368
     - 2.604
   * - Rp (ohm)
     - 719
     - 721
     - 714
   * - Q
     - 9.04
     - 9.51
     - 8.58
   * - Pair noise (pA^2/Hz)
     - 88.0
     - 46.4
     - 109.2
   * - Noise factor F
     - 4.82
     - 3.21
     - 5.12
   * - Carrier (GHz)
     - 2.449
     - 2.359
     - 2.561
   * - Swing (V p-p)
     - 2.34
     - 0.91
     - 2.77
   * - Ps (mW)
     - 0.95
     - 0.15
     - 1.34
   * - pn_1mhz_dbc, estimate (dBc/Hz)
     - -121.1
     - -115.9
     - -121.0

The pair's noise is taken at its DC operating point, with both devices
conducting, which overstates the noise of a switching pair. BODY is held at
0.20 V rather than set by the detector, so the swing at the slow and fast
corners is not the settled swing of the closed body loop.
