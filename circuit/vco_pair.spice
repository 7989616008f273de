* ==============================================================================
* vco_pair.spice    Cross-coupled lvt pair in a DNW island
* ==============================================================================
* Junctions are drawn as 0.29 um source and drain stripes, one contact row
* wide, so each stripe has area 0.29 Wf and perimeter 2 (Wf + 0.29), with Wf
* the finger width. The two devices share one row of 17 source stripes and
* 16 drain stripes, eight drains each, so each device carries half of the
* source stripes.

.subckt vco_pair TANKP TANKN SRC BODY VDD

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------
* L 0.5 cuts the fast-to-slow current ratio at body 0 from 13.4 (L 0.15) to
* 4.4, which the swing window needs over five corners. 80 um keeps the
* slow-hot corner above 0.9 V p-p at code 7 with the body at its ceiling.

xm1   TANKP  TANKN  SRC  BODY  sky130_fd_pr__nfet_01v8_lvt  l=0.5  w=80  nf=16
+     ad=11.6  as=12.325  pd=84.64  ps=89.93
xm2   TANKN  TANKP  SRC  BODY  sky130_fd_pr__nfet_01v8_lvt  l=0.5  w=80  nf=16
+     ad=11.6  as=12.325  pd=84.64  ps=89.93

.ends vco_pair
