* ==============================================================================
* vco_detector.spice    Trough sampler, ceiling reference and hold capacitor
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
* rests on the ceiling. L 2 keeps the pull weak enough that the hold
* pole stays above 30 ns at the largest swing of the fast corner.

xm3     TANKP TANKN SAMPLE VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=2
+       ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4     TANKN TANKP SAMPLE VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=2
+       ad=0.145 as=0.145 pd=1.58 ps=1.58

* series switch
xrel    SAMPLE RELEASE BODY VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Ceiling reference
* ------------------------------------------------------------------------------
* A beta multiplier sets a PTAT current from the lvt pair XMA and XMB (8 to 1
* in current density) across RS. Four times that current feeds CEILING, which
* sees RB to VSS and RA in series with the lvt diode XMD, so CEILING is
* RB / (RA + RB) times (Vgs of XMD + PTAT drop across RA). The two terms
* cancel in temperature, and the Vgs term makes CEILING follow the lvt
* threshold, higher at ss. Every level is set by resistor ratios, so the
* resistor corner moves it by a few mV only.

* mirror on VDDD, lvt so that a 1.60 V supply leaves headroom for the cascode.
* L 4 rather than 8 halves the gate load on PGATE, which set the settling.
xpa     NGATE   PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=4
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb     PGATE   PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=4
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

* XMA at 0.7 uA sits in moderate inversion. L 0.5 keeps the gate load on
* NGATE, which sets the settling, at 0.4 pF.
xma     NGATE   NGATE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16

* eight units of XMA, a PTAT difference of n Vt ln 8
xmb1    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb2    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb3    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb4    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb5    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb6    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb7    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb8    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16

* XCAS holds the drain of XMB near 0.45 V whatever VDDD does. Without it
* the drain follows VDDD and its DIBL moved CEILING by 16 mV over 1.60 to
* 1.95 V.
xcas    PGATE   CASBIAS BDRAIN  VSS   sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
xpc     CASBIAS PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=1 l=4
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1    CASBIAS CASBIAS CASMID  VSS   sky130_fd_pr__nfet_01v8_lvt  w=3 l=1
+       ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2    CASMID  CASMID  VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=3 l=1
+       ad=0.87 as=0.87 pd=6.58 ps=6.58

* RS, ten 10 um units (about 105 kohm)
xrs1    DEGEN     DS1       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs2    DS1       DS2       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs3    DS2       DS3       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs4    DS3       DS4       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs5    DS4       DS5       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs6    DS5       DS6       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs7    DS6       DS7       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs8    DS7       DS8       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs9    DS8       DS9       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs10   DS9       VSS       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10

* output, four mirror units
xpo     CEILING PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=4 l=4 nf=4
+       ad=0.58 as=0.87 pd=5.16 ps=7.74

* RA, eleven units
xra1    CEILING   DA1       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra2    DA1       DA2       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra3    DA2       DA3       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra4    DA3       DA4       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra5    DA4       DA5       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra6    DA5       DA6       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra7    DA6       DA7       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra8    DA7       DA8       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra9    DA8       DA9       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra10   DA9       DA10      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra11   DA10      DIODE     VSS  sky130_fd_pr__res_high_po  w=0.35 l=10

* Wide, to bring Vgs below CEILING with 0.3 uA left in the diode. L 0.25
* rather than the pair's 0.5 keeps DIODE's gate load at 0.4 pF, because at
* L 0.5 the ceiling still settled 100 ns after the release.
xmd1    DIODE   DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=63 l=0.25 nf=9
+       ad=10.15 as=10.15 pd=72.9 ps=72.9
xmd2    DIODE   DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=63 l=0.25 nf=9
+       ad=10.15 as=10.15 pd=72.9 ps=72.9
xmd3    DIODE   DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=63 l=0.25 nf=9
+       ad=10.15 as=10.15 pd=72.9 ps=72.9

* RB, thirteen units
xrb1    CEILING   DB1       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb2    DB1       DB2       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb3    DB2       DB3       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb4    DB3       DB4       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb5    DB4       DB5       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb6    DB5       DB6       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb7    DB6       DB7       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb8    DB7       DB8       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb9    DB8       DB9       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb10   DB9       DB10      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb11   DB10      DB11      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb12   DB11      DB12      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb13   DB12      VSS       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10

* start-up: KICK stays high, and pulls current out of PGATE into NGATE,
* until the mirror's own current lifts CASBIAS, which turns the inverter
* XKUP and XKSENSE over. Sensing NGATE instead let KICK fall before the
* mirror had turned on, and the core stayed off. XKUP is fed from ON, so it
* draws nothing in power-down, and is long to limit its standing current.
xkup    KICK    CASBIAS ON      VDDD  sky130_fd_pr__pfet_01v8  w=0.42 l=8
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xksense KICK    CASBIAS VSS     VSS   sky130_fd_pr__nfet_01v8  w=1 l=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick   PGATE   KICK    NGATE   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xkoff   KICK    ONB     VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
xpoff   PGATE   ON      VDDD    VDDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xnoff   NGATE   ONB     VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* CASBIAS is cleared in power-down, because the mirror's leakage left it
* high enough at ff, 70 C to hold KICK low, and the core never started.
xcoff   CASBIAS ONB     VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ceiling switch, closed with the series switch
xceilsw CEILING RELEASE BODY    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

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
Cwire_pgate    PGATE    VSS  3f
Cwire_ngate    NGATE    VSS  3f
Cwire_ceiling  CEILING  VSS  3f
Cwire_diode    DIODE    VSS  2f
Cwire_casbias  CASBIAS  VSS  1f
Cwire_kick     KICK     VSS  1f
Cwire_release  RELEASE  VSS  4f
Cwire_onb      ONB      VSS  3f
Cwire_normid   NORMID   VSS  1f

.ends vco_detector
