* ==============================================================================
* vco_pair.spice    Cross-coupled lvt pair in a DNW island
* ==============================================================================
* Junctions are drawn as 0.29 um source and drain stripes, one contact row
* wide, so each stripe has area 0.29 Wf and perimeter 2 (Wf + 0.29), with Wf
* the finger width. Each device has 4 fingers of 5 um with its sources on
* the outer stripes.

.subckt vco_pair TANKP TANKN SRC BODY VDD

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------
* 20 um is the narrowest width that keeps the slow corner above 1.2 V p-p
* with BODY at 0.40 V (1.43 V p-p in the bracket testbench). It draws
* 2.13 to 2.35 mA at typical, and leaves 2.70 V p-p at the fast corner with
* BODY at 0 V.

xm1   TANKP  TANKN  SRC  BODY  sky130_fd_pr__nfet_01v8_lvt  l=0.15  w=20  nf=4
+     ad=2.9  as=4.35  pd=21.16  ps=31.74
xm2   TANKN  TANKP  SRC  BODY  sky130_fd_pr__nfet_01v8_lvt  l=0.15  w=20  nf=4
+     ad=2.9  as=4.35  pd=21.16  ps=31.74

* ------------------------------------------------------------------------------
* Island
* ------------------------------------------------------------------------------
* Estimated before layout: p-well 10 x 11 um (110 um2, 42 um perimeter)
* inside a deep n-well of 16 x 17 um (272 um2, 66 um perimeter) with its
* VDD ring. The pw2dn junction of the island is not instanced here, because
* the PDK card's 3 pohm series resistance at this area corrupts the BODY
* node in ngspice. The deep n-well to substrate junction needs VSS and
* belongs at the level above.

.ends vco_pair
