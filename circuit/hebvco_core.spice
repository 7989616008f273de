* ==============================================================================
* hebvco_core.spice    VCO core: leaves and estimated wiring
* ==============================================================================

.subckt hebvco_core TANKP TANKN VTUNE B2 B1 B0 ON PRESET OUTP OUTN VDD VDDD VSS

* ------------------------------------------------------------------------------
* Leaves
* ------------------------------------------------------------------------------

xpair       TANKP TANKN SRC BODY VDD                         vco_pair
xsegment    TANKP TANKN BODY ON B2 VDDD VSS                  vco_segment
xdetector   TANKP TANKN BODY VPRE PRESET ON VDD VDDD VSS     vco_detector
xbias       SRC VPRE ON PRESET VDD VDDD VSS                  vco_bias
xtank       TANKP TANKN VTUNE B2 B1 B0 VDD VDDD VSS          vco_tank
xbuffer     TANKP TANKN OUTP OUTN ON VDD VDDD VSS            vco_buffer

* ------------------------------------------------------------------------------
* Deep n-well of the pair's island
* ------------------------------------------------------------------------------
* The island's deep n-well (272 um2, 66 um around) sits on VDD over the
* substrate. The p-well to deep n-well junction is not modelled, because the
* kit's diode gives BODY a false leak in ngspice (design note "Island
* junction on the body node").

xdnw        VSS VDD     sky130_fd_pr__model__parasitic__diode_ps2dn  area=272 perim=66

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
