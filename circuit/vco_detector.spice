* ==============================================================================
* vco_detector.spice    Trough sampler, ceiling divider and hold capacitor
* ==============================================================================
* Junctions are drawn as 0.29 um source and drain stripes, one contact row
* wide, so each stripe has area 0.29 Wf and perimeter 2 (Wf + 0.29), with Wf
* the finger width.

.subckt vco_detector TANKP TANKN BODY VPRE PRESET ON VDD VDDD VSS

* ------------------------------------------------------------------------------
* Trough sampler
* ------------------------------------------------------------------------------
* The sampler pulls BODY towards the trough only while 2A exceeds its
* threshold. The swing at the slow corner stays below that, so there BODY
* rests on the ceiling divider. L 2 keeps the pull weak enough that the hold
* pole stays above 30 ns at the largest swing of the fast corner.

xm3     TANKP TANKN SAMPLE VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=2
+       ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4     TANKN TANKP SAMPLE VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=2
+       ad=0.145 as=0.145 pd=1.58 ps=1.58

* series switch
xrel    SAMPLE RELEASE BODY VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Ceiling divider
* ------------------------------------------------------------------------------
* Nine equal 41 kohm units with BODY at 4/9 of VDD, at most 0.391 V at
* 0.88 V, so BODY cannot pass 0.40 V once released. The 91 kohm source
* resistance against C1 is the hold pole when the sampler is off. Both
* switches sit next to BODY, where their gate drive from VDDD is largest, and
* open the divider during the preset and in power-down.

xrt1    VDD   DT1   VSS  sky130_fd_pr__res_high_po  w=0.35 l=40
xrt2    DT1   DT2   VSS  sky130_fd_pr__res_high_po  w=0.35 l=40
xrt3    DT2   DT3   VSS  sky130_fd_pr__res_high_po  w=0.35 l=40
xrt4    DT3   DT4   VSS  sky130_fd_pr__res_high_po  w=0.35 l=40
xrt5    DT4   DTOP  VSS  sky130_fd_pr__res_high_po  w=0.35 l=40

xtopsw  DTOP RELEASE BODY VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotsw  BODY RELEASE DBOT VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

xrb1    DBOT  DB1   VSS  sky130_fd_pr__res_high_po  w=0.35 l=40
xrb2    DB1   DB2   VSS  sky130_fd_pr__res_high_po  w=0.35 l=40
xrb3    DB2   DB3   VSS  sky130_fd_pr__res_high_po  w=0.35 l=40
xrb4    DB3   VSS   VSS  sky130_fd_pr__res_high_po  w=0.35 l=40

* ------------------------------------------------------------------------------
* Hold capacitor
* ------------------------------------------------------------------------------

xc1     BODY VSS  sky130_fd_pr__cap_mim_m3_1  w=25.5 l=25.5

* ------------------------------------------------------------------------------
* Preset and discharge switches
* ------------------------------------------------------------------------------

xpre    VPRE PRESET BODY VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis    BODY ONB VSS VSS      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Release logic on VDDD
* ------------------------------------------------------------------------------
* RELEASE = ON and not PRESET, built as NOR(ONB, PRESET).

xonbn   ONB ON VSS VSS       sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xonbp   ONB ON VDDD VDDD     sky130_fd_pr__pfet_01v8  w=0.84 l=0.15
+       ad=0.244 as=0.244 pd=2.26 ps=2.26

xnorpa  NORMID ONB VDDD VDDD     sky130_fd_pr__pfet_01v8  w=1.68 l=0.15
+       ad=0.487 as=0.487 pd=3.94 ps=3.94
xnorpb  RELEASE PRESET NORMID VDDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15
+       ad=0.487 as=0.487 pd=3.94 ps=3.94
xnorna  RELEASE ONB VSS VSS      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xnornb  RELEASE PRESET VSS VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Estimated wiring capacitance
* ------------------------------------------------------------------------------

Cwire_sample   SAMPLE   VSS  3f
Cwire_dtop     DTOP     VSS  1f
Cwire_dbot     DBOT     VSS  1f
Cwire_release  RELEASE  VSS  4f
Cwire_onb      ONB      VSS  3f
Cwire_normid   NORMID   VSS  1f

.ends vco_detector
