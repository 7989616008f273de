* ==============================================================================
* vco_tank.spice    Varactor, fixed MIM and 3-bit switched bank
* ==============================================================================
* Junctions are the drawn ones. Every source and drain stripe of the layout
* is 0.29 um wide with one contact column, so each stripe has area 0.29 Wf and
* perimeter 2 (Wf + 0.29), with Wf the finger width, and the outer stripes
* are sources. Wiring capacitance comes from the extraction of the layout.

.subckt vco_tank TANKP TANKN VTUNE B2 B1 B0 VDD VDDD VSS

* ------------------------------------------------------------------------------
* Varactor
* ------------------------------------------------------------------------------
* Inversion-mode nfet_01v8 with the gate on the tank (DC at VDD) and the
* channel on VTUNE, so a higher VTUNE depletes it and raises the frequency.
* L 0.5 keeps the overlap share low for a 3:1 ratio. 18 x 5.8 um widens
* each code with the 71 fF unit, so adjacent codes keep their overlap, and
* gives the band the range that the corner crossings of MIM capacitance
* against the transistor corner need (band_ends bench, extracted).

xvarp   VTUNE TANKP VTUNE VSS  sky130_fd_pr__nfet_01v8  w=104.4 l=0.5 nf=18
+       ad=15.138 as=16.82 pd=109.62 ps=121.8
xvarn   VTUNE TANKN VTUNE VSS  sky130_fd_pr__nfet_01v8  w=104.4 l=0.5 nf=18
+       ad=15.138 as=16.82 pd=109.62 ps=121.8

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------
* 0.45 pF each side tops up the pair, detector, buffer, wiring, varactor
* and off bank. It is the knob that centres the band, and the layout script
* holds the same side as FIXED_MIM_SIDE, so a change is made in both. MIM
* capacitance moves the band against the transistor corner, so the fixed
* MIM is kept small and the range is carried by the bank and the varactor.

xfixp   TANKP VSS  sky130_fd_pr__cap_mim_m3_1  w=14.85 l=14.85
xfixn   TANKN VSS  sky130_fd_pr__cap_mim_m3_1  w=14.85 l=14.85

* ------------------------------------------------------------------------------
* Bank capacitors
* ------------------------------------------------------------------------------
* One unit is 5.8 x 5.8 um (71 fF) on each side of its switch. Higher bits
* repeat the unit so that the edge share, and the ratio, stay exact. The
* step from code 3 to code 4 (the MSB and the segment together) is the
* largest, and the larger varactor keeps it inside the codes' overlap. The
* switches keep the widths that they had with the 53 fF unit, because
* wider ones took more of the band's top in their off capacitance than
* their Q gave back.

xc0p    TANKP BP0  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc0n    TANKN BN0  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8

xc1pa   TANKP BP1  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc1pb   TANKP BP1  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc1na   TANKN BN1  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc1nb   TANKN BN1  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8

xc2pa   TANKP BP2  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc2pb   TANKP BP2  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc2pc   TANKP BP2  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc2pd   TANKP BP2  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc2na   TANKN BN2  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc2nb   TANKN BN2  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc2nc   TANKN BN2  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8
xc2nd   TANKN BN2  sky130_fd_pr__cap_mim_m3_1  w=5.8 l=5.8

* ------------------------------------------------------------------------------
* Bank switches
* ------------------------------------------------------------------------------
* Floating switches between the bottom plates, scaled with the bit so every
* bit has the same Q. The 90 um MSB switch gave its bit a Q of 45 at the
* slow corner with its gate at VDDD and the 71 fF unit.

xsw0    BP0 G0 BN0 VSS  sky130_fd_pr__nfet_01v8  w=22.5 l=0.15 nf=9
+       ad=3.625 as=3.625 pd=27.9 ps=27.9
xsw1    BP1 G1 BN1 VSS  sky130_fd_pr__nfet_01v8  w=45 l=0.15 nf=9
+       ad=7.25 as=7.25 pd=52.9 ps=52.9
xsw2    BP2 G2 BN2 VSS  sky130_fd_pr__nfet_01v8  w=90 l=0.15 nf=18
+       ad=13.05 as=14.5 pd=95.22 ps=105.8

* ------------------------------------------------------------------------------
* Bottom-plate bias
* ------------------------------------------------------------------------------
* The plates of an off bit are held at VDD, not VDDD, so a full tank swing
* keeps the off switch under 1.8 V from drain to gate and its junctions
* reverse biased. About 50 kohm each is far above the tank's Rp. Each is drawn as
* two 25 um segments in series, joined at their lower heads, so that it fits
* beside the switches.

xrp0a   BP0 MP0 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrp0b   MP0 NB0 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrn0a   BN0 MN0 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrn0b   MN0 NB0 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrp1a   BP1 MP1 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrp1b   MP1 NB1 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrn1a   BN1 MN1 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrn1b   MN1 NB1 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrp2a   BP2 MP2 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrp2b   MP2 NB2 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrn2a   BN2 MN2 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25
xrn2b   MN2 NB2 VSS  sky130_fd_pr__res_high_po  w=0.35 l=25

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Two inverters on VDDD give the switch gate, and a third on VDD gives the
* inverted plate bias. Its pfet sees a VDDD-level gate above its own source,
* which only turns it harder off.

xi0an   BB0 B0 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi0ap   BB0 B0 VDDD VDDD   sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0bn   G0 BB0 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi0bp   G0 BB0 VDDD VDDD   sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0cn   NB0 G0 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi0cp   NB0 G0 VDD VDD     sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

xi1an   BB1 B1 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi1ap   BB1 B1 VDDD VDDD   sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1bn   G1 BB1 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi1bp   G1 BB1 VDDD VDDD   sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1cn   NB1 G1 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi1cp   NB1 G1 VDD VDD     sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

xi2an   BB2 B2 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi2ap   BB2 B2 VDDD VDDD   sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2bn   G2 BB2 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi2bp   G2 BB2 VDDD VDDD   sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2cn   NB2 G2 VSS VSS     sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+       ad=0.189 as=0.189 pd=1.88 ps=1.88
xi2cp   NB2 G2 VDD VDD     sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco_tank
