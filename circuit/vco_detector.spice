* ==============================================================================
* vco_detector.spice    Trough sampler, hold capacitor and body switches
* ==============================================================================
* Junctions are drawn as 0.29 um source and drain stripes, one contact row
* wide, so each stripe has area 0.29 Wf and perimeter 2 (Wf + 0.29), with Wf
* the finger width.

.subckt vco_detector TANKP TANKN BODY VPRE PRESET ON VDD VDDD VSS

* ------------------------------------------------------------------------------
* Trough sampler
* ------------------------------------------------------------------------------
* Each device conducts hardest while the opposite node is at its peak, so
* SAMPLE follows the lower swing peak. W/L 1 sets the loop's pole with C1.

xm3     TANKP TANKN SAMPLE VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.5
+       ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4     TANKN TANKP SAMPLE VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.5
+       ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Series switch
* ------------------------------------------------------------------------------
* Open in power-down and during the preset, because the sampler otherwise
* conducts from the idle tank into BODY.

xrel    SAMPLE RELEASE BODY VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Hold capacitor
* ------------------------------------------------------------------------------

xc1     BODY VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6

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
Cwire_release  RELEASE  VSS  3f
Cwire_onb      ONB      VSS  3f
Cwire_normid   NORMID   VSS  1f

.ends vco_detector
