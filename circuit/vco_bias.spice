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
* Sized as a resistor, not a switch. With the long pair the footer's drop
* sets the trough floor at the strong corners, where the body has little
* authority, and costs little at the weak ones. One um moves the swing by
* about 0.12 V p-p at both ends of the window. 9.6 um balances the two ends
* once the drawn wiring loss of the tank and core is in.

xfoot   SRC ON VSS VSS  sky130_fd_pr__nfet_01v8  w=9.6 l=0.15 nf=2
+       ad=1.392 as=2.784 pd=10.18 ps=20.36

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

.ends vco_bias
