* ==============================================================================
* vco_detector.spice    Trough sampler, ceiling reference and hold capacitor
* ==============================================================================
* Junctions are drawn as 0.29 um source and drain stripes, one contact row
* wide, so each stripe has area 0.29 Wf and perimeter 2 (Wf + 0.29), with Wf
* the finger width. M3 and M4 share their SAMPLE stripe, which counts half
* to each.

.subckt vco_detector TANKP TANKN BODY VPRE PRESET ON VDD VDDD VSS

* ------------------------------------------------------------------------------
* Trough sampler
* ------------------------------------------------------------------------------
* The sampler pulls BODY towards the trough only while 2A exceeds its
* threshold. The swing at the slow corner stays below that, so there BODY
* rests on the ceiling. L 2 keeps the pull weak enough that the hold
* pole stays above 30 ns at the largest swing of the fast corner.

xm3     TANKP TANKN SAMPLE VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=2
+       ad=0.145 as=0.0725 pd=1.58 ps=0.79
xm4     TANKN TANKP SAMPLE VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=2
+       ad=0.145 as=0.0725 pd=1.58 ps=0.79

* series switch
xrel    SAMPLE RELEASE BODY VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Ceiling reference
* ------------------------------------------------------------------------------
* A beta multiplier sets a PTAT current of 4.3 uA from the lvt pair XMA and
* XMB (8 to 1 in current density) across RS. The output copies half of it
* into CEILING, which sees RB to VSS and RA in series with the lvt diode XMD, so
* CEILING is RB / (RA + RB) times (Vgs of XMD + PTAT drop across RA). The
* PTAT term outweighs the falling Vgs, so CEILING rises by about 0.5 mV/K,
* as the pair's threshold falls. Every level is set by resistor ratios, so
* the resistor corner moves it by a few mV only.
*
* The core runs at four times the output's current, because its noise
* reaches BODY through the output as a fraction of the output's current
* that falls as the square root of the core's. At the old 1.2 uA the core
* gave 125 of BODY's 134 nV/sqrt(Hz) at 1 MHz. Every device of the core is
* four times its old width at the old current density, so the levels and
* the PTAT slope are those of the old core.

* mirror on VDDD, lvt so that a 1.60 V supply leaves headroom for the cascode.
* PGATE is the slow node of the loop. L 4 keeps the units in strong
* inversion, where their offset costs least current. XPA and XPB are two
* units each of the output's size, so that the output takes exactly half
* the core's current with the same finger layout. The units were single
* 1 um fingers before the core's current was raised four times, and a
* 4-finger XPB then gave the output 5 % less than half.
xpa1    NGATE   PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=4 nf=2
+       ad=0.29 as=0.58 pd=2.58 ps=5.16
xpa2    NGATE   PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=4 nf=2
+       ad=0.29 as=0.58 pd=2.58 ps=5.16
xpb1    PGATE   PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=4 nf=2
+       ad=0.29 as=0.58 pd=2.58 ps=5.16
xpb2    PGATE   PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=4 nf=2
+       ad=0.29 as=0.58 pd=2.58 ps=5.16

* XMA sits in moderate inversion. L 0.5, since a longer one slowed the
* start-up at ss, 0 C. Its fingers are 20 um, as are XMB's.
xma     NGATE   NGATE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74

* eight units of XMA, a PTAT difference of n Vt ln 8
xmb1    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74
xmb2    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74
xmb3    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74
xmb4    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74
xmb5    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74
xmb6    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74
xmb7    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74
xmb8    BDRAIN  NGATE   DEGEN   VSS   sky130_fd_pr__nfet_01v8_lvt  w=80 l=0.5 nf=4
+       ad=11.6 as=17.4 pd=81.16 ps=121.74

* XCAS holds the drain of XMB near 0.5 V whatever VDDD does. Without it
* the drain follows VDDD and its DIBL moved CEILING by 16 mV over 1.60 to
* 1.95 V. The CASBIAS diodes are small and XPC is a quarter of an output
* unit, because CASBIAS lagged the start-up kick, and the late turn-on of
* XMB pulled PGATE far past its level. XCAS has the current density it had
* with the old core.
xcas    PGATE   CASBIAS BDRAIN  VSS   sky130_fd_pr__nfet_01v8_lvt  w=20 l=0.5 nf=4
+       ad=2.9 as=4.35 pd=21.16 ps=31.74
xpc     CASBIAS PGATE   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=4
+       ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc1    CASBIAS CASBIAS CASMID  VSS   sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=1
+       ad=0.435 as=0.435 pd=3.58 ps=3.58
xmc2    CASMID  CASMID  VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=1
+       ad=0.435 as=0.435 pd=3.58 ps=3.58

* RS, two strings of three 10 um units (about 15.7 kohm)
xrs1    DEGEN     DS1       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs2    DS1       DS2       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs3    DS2       VSS       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs4    DEGEN     DS4       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs5    DS4       DS5       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrs6    DS5       VSS       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10

* Output, 2.1 uA. With half of it and twice the resistance the ceiling's
* source resistance doubled, and BODY took 300 ns to reach it after the
* release at slow_hot.
xpo     CEILING PFILT   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=4 nf=2
+       ad=0.29 as=0.58 pd=2.58 ps=5.16

* Output gate filter
* The core's noise reached BODY through PGATE, 27 of 33 nV/sqrt(Hz) at
* 1 MHz with the four-times core. The output's gate takes PGATE through a
* long lvt NMOS held on by its gate at VDDD, against two 10 x 10 um MOS
* capacitors on VDDD. No DC current flows there, so the ceiling's level is
* that of the mirror. The resistor is 0.2 to 0.3 Mohm per 5 um of length
* over the corners, a time constant of 0.55 to 0.95 us. A PMOS with its
* gate at VSS, as first drawn, was 0.66 Mohm at typical but 77 Mohm at
* slow, where PGATE sits at 0.67 V, and the filter then held a start-up
* error for tens of microseconds.
xpr     PFILT   VDDD    PGATE   VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=10
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xcf1    VDDD    PFILT   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=10 l=10
+       ad=2.9 as=2.9 pd=20.58 ps=20.58
xcf2    VDDD    PFILT   VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=10 l=10
+       ad=2.9 as=2.9 pd=20.58 ps=20.58

* Filter bypass
* XBYP shorts the filter from the preset until about 0.7 us after the
* release. The filter's capacitors slow PGATE, which at the release was
* still 30 mV from its level, and an error left in the filter then moved
* BODY for microseconds. BYPG is cleared by PRESET and climbs from RELEASE
* through two long PMOS into a MOS capacitor, so the switch opens gradually
* once PGATE has settled. XBYP is lvt and 2 um wide, because a standard
* threshold switch was barely on with PGATE near 0.95 V at slow_hot.
xbyp    PFILT   BYPG    PGATE   VDDD  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr1    BYPM    VSS     RELEASE VDDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xdr2    BYPG    VSS     BYPM    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xdc     VDDD    BYPG    VDDD    VDDD  sky130_fd_pr__pfet_01v8_lvt  w=10 l=10
+       ad=2.9 as=2.9 pd=20.58 ps=20.58
xdclr   BYPG    PRESET  VSS     VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* RA, thirteen units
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
xra11   DA10      DA11      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra12   DA11      DA12      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xra13   DA12      DIODE     VSS  sky130_fd_pr__res_high_po  w=0.35 l=10

* Wide, to bring Vgs below CEILING with a fraction of a uA in the diode.
* One device rather than three, and L 0.25, keep DIODE's load near 0.15 pF,
* because behind RA a larger one left a 50 ns tail at ss, 0 C.
xmd1    DIODE   DIODE   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt  w=63 l=0.25 nf=9
+       ad=10.15 as=10.15 pd=72.9 ps=72.9

* RB, sixteen units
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
xrb13   DB12      DB13      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb14   DB13      DB14      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb15   DB14      DB15      VSS  sky130_fd_pr__res_high_po  w=0.35 l=10
xrb16   DB15      VSS       VSS  sky130_fd_pr__res_high_po  w=0.35 l=10

* start-up: KICK stays high, and pulls current out of PGATE into NGATE,
* until the mirror's own current lifts CASBIAS, which turns the inverter
* XKUP and XKSENSE over. Sensing NGATE instead let KICK fall before the
* mirror had turned on, and the core stayed off. XKUP is fed from ON, so it
* draws nothing in power-down, and is long to limit its standing current.
* XKICK is short, because a weaker kick (L 2 to 4) stretched the start-up
* at ss, 0 C.
xkup    KICK    CASBIAS ON      VDDD  sky130_fd_pr__pfet_01v8  w=0.42 l=8
+       ad=0.122 as=0.122 pd=1.42 ps=1.42
xksense KICK    CASBIAS VSS     VSS   sky130_fd_pr__nfet_01v8  w=1 l=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick   PGATE   KICK    NGATE   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5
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

* XPRE is twice its old width, because the hold capacitance on BODY at the
* core's level slowed the preset, and the weakest start, with it.
xpre    VPRE PRESET BODY VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.15
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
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

.ends vco_detector
