* ==============================================================================
* vco_bias.spice    Pair footer and body preset divider
* ==============================================================================
* Junctions are drawn as 0.29 um source and drain stripes, one contact row
* wide, so each stripe has area 0.29 Wf and perimeter 2 (Wf + 0.29), with Wf
* the finger width.

.subckt vco_bias SRC VPRE ON PRESET VDD VDDD VSS

* ------------------------------------------------------------------------------
* Footer
* ------------------------------------------------------------------------------
* Sized as a resistor, not a switch. Its on-resistance of about 40 ohm at
* VDDD puts SRC near 0.1 V at the pair's current, and that floor keeps the
* trough device out of deep triode so the body can still move the swing.

xfoot   SRC ON VSS VSS  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4
+       ad=2.9 as=4.35 pd=21.16 ps=31.74

* ------------------------------------------------------------------------------
* Preset divider
* ------------------------------------------------------------------------------
* Five equal 8 kohm units, three above VPRE and two below, so the ratio is
* 0.4 over every corner. 20 uA flows only while PRESET is high.

xrtop1  VDD   DIV1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=7.1
xrtop2  DIV1  DIV2  VSS  sky130_fd_pr__res_high_po  w=0.35 l=7.1
xrtop3  DIV2  VPRE  VSS  sky130_fd_pr__res_high_po  w=0.35 l=7.1
xrbot1  VPRE  DIV3  VSS  sky130_fd_pr__res_high_po  w=0.35 l=7.1
xrbot2  DIV3  DIVLO VSS  sky130_fd_pr__res_high_po  w=0.35 l=7.1

* divider switch
xdivsw  DIVLO PRESET VSS VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Estimated wiring capacitance
* ------------------------------------------------------------------------------

Cwire_div1   DIV1   VSS  1f
Cwire_div2   DIV2   VSS  1f
Cwire_div3   DIV3   VSS  1f
Cwire_divlo  DIVLO  VSS  1f

.ends vco_bias
