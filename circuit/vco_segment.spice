* ==============================================================================
* vco_segment.spice    Band-stepped pair segment on the body
* ==============================================================================
* Junctions are drawn as 0.29 um source and drain stripes, one contact row
* wide, so each stripe has area 0.29 Wf and perimeter 2 (Wf + 0.29), with Wf
* the finger width. A stripe shared by two devices counts half to each.

.subckt vco_segment TANKP TANKN BODY ON B2 VDDD VSS

* ------------------------------------------------------------------------------
* Segment pair
* ------------------------------------------------------------------------------
* Sits in the pair's island on BODY. It adds strength at codes 4 to 7, where
* the larger bank lowers the tank's Rp. A quarter of the main pair.

xm5   TANKP  TANKN  SEGSRC  BODY  sky130_fd_pr__nfet_01v8_lvt  l=0.5  w=20  nf=4
+     ad=2.9  as=4.35  pd=21.16  ps=31.74
xm6   TANKN  TANKP  SEGSRC  BODY  sky130_fd_pr__nfet_01v8_lvt  l=0.5  w=20  nf=4
+     ad=2.9  as=2.9  pd=21.16  ps=21.16

* ------------------------------------------------------------------------------
* Segment footer
* ------------------------------------------------------------------------------
* Its on-resistance is the segment's degeneration, as the main footer's is
* the pair's. It is open at codes 0 to 3 and in power-down, where SEGSRC
* floats and the segment only adds its capacitance to the tank.

xfoot2  SEGSRC SEGON VSS VSS  sky130_fd_pr__nfet_01v8  w=1.2 l=0.15 nf=1
+       ad=0.348 as=0.348 pd=2.98 ps=2.98

* ------------------------------------------------------------------------------
* Enable on VDDD
* ------------------------------------------------------------------------------
* SEGON = ON and B2, a NAND and an inverter.

xnandna  SEGONB ON   NANDMID VSS   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+        ad=0.189 as=0.094 pd=1.88 ps=0.94
xnandnb  NANDMID B2  VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+        ad=0.094 as=0.189 pd=0.94 ps=1.88
xnandpa  SEGONB ON   VDDD    VDDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15
+        ad=0.122 as=0.244 pd=1.13 ps=2.26
xnandpb  SEGONB B2   VDDD    VDDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15
+        ad=0.122 as=0.244 pd=1.13 ps=2.26

xinvn    SEGON SEGONB VSS  VSS    sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+        ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp    SEGON SEGONB VDDD VDDD   sky130_fd_pr__pfet_01v8  w=1.0 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco_segment
