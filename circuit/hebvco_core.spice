* ==============================================================================
* hebvco_core.spice    VCO core: leaves and estimated wiring
* ==============================================================================

.subckt hebvco_core TANKP TANKN VTUNE B2 B1 B0 ON PRESET OUTP OUTN VDD VDDD VSS

* ------------------------------------------------------------------------------
* Leaves
* ------------------------------------------------------------------------------

xpair       TANKP TANKN SRCPAIR BODY VDD                     vco_pair
xsegment    TANKP TANKN BODY ON B2 VDDD VSS                  vco_segment
xdetector   TANKP TANKN BODY VPRE PRESET ON VDD VDDD VSS     vco_detector
xbias       SRC VPRE ON PRESET VDD VDDD VSS                  vco_bias
xtank       TANKP TANKN VTUNE B2 B1 B0 VDD VDDD VSS          vco_tank
xbuffer     TANKP TANKN OUTP OUTN ON VDD VDDD VSS            vco_buffer

* ------------------------------------------------------------------------------
* SRC path resistance
* ------------------------------------------------------------------------------
* Extraction is capacitance only, so the drawn SRC path from the pair's
* sources through the footer to VSS is lumped here, on the drain side of the
* footer, where it adds to the footer's 100 to 335 ohm. Sheet resistance
* 0.125 ohm/sq for met1 and met2 and 0.047 for met3, 4.5 ohm a via1 cut and
* 3.4 a via2 cut.
*
*   pair met2 and met3 straps, 25.8 x 3.4 um, collected to one end    0.13
*   pair met3 to the SRC pin, 6.0 x 3.4 um                            0.08
*   vias in the pair (170 via1, 512 via2)                             0.03
*   bias met3 plate, 8 via2, met2, 10 via1                            0.93
*   footer drain met1, 3.7 x 0.26 um, collected to one end            0.89
*   footer sources, two met1 columns 1.2 x 0.26 um                    0.29
*   VSS rail, half of 11.3 x 0.41 um of met1                          1.73
*   total                                                             4.1 ohm

Rsrc_path   SRCPAIR  SRC   4.1

* ------------------------------------------------------------------------------
* Island junctions
* ------------------------------------------------------------------------------
* The island's deep n-well (42.2 x 16.8 um drawn, 710 um2, 118 um around)
* sits on VDD over the substrate.

xdnw        VSS VDD     sky130_fd_pr__model__parasitic__diode_ps2dn  area=709.6 perim=118.0

* The p-well to deep n-well junction (573.7 um2, 108.4 um around, drawn) is
* not a diode here, because the kit's pw2dn card gives BODY a false leak in
* ngspice (design note "Island junction on the body node"). Its capacitance
* from the card at 0.45 V of reverse bias (VDD 0.80 V, BODY 0.35 V) is
*
*   area  0.3824 fF/um2 / (1 + 0.45/0.5876)^0.3398 x 573.7 um2 = 181 fF
*   edge  0.3743 fF/um  / (1 + 0.45/0.5348)^0.2336 x 108.4 um  =  35 fF
*
* 216 fF in all. Magic already extracts 78 fF of it as a plain capacitor
* from BODY to VDD in vco_pair, so the rest is added here. Its leakage is
* about 0.5 pA at 70 C (js and jsw of the card), far below the body's
* 1 uA limit.

Cisland     BODY     VDD   138f

* ------------------------------------------------------------------------------
* Estimated wiring capacitance
* ------------------------------------------------------------------------------
* Placeholders until the core is drawn: about 0.1 fF/um of met3 to met5 over
* the route lengths of a 150 um core.

Cwire_tankp     TANKP   VSS   15f
Cwire_tankn     TANKN   VSS   15f
Cwire_src       SRC     VSS   8f
Cwire_body      BODY    VSS   6f
Cwire_vpre      VPRE    VSS   4f
Cwire_on        ON      VSS   10f
Cwire_preset    PRESET  VSS   8f

.ends hebvco_core
