* ==============================================================================
* hebvco_core.spice    VCO core: the drawn leaves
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
* Second hold capacitor
* ------------------------------------------------------------------------------
* Placed beside the tank, right of the TANKN trunk, where the core has room
* the detector lacks. BODY's noise above the loop's pole falls with the
* whole hold capacitance.

xhold       BODY VSS  sky130_fd_pr__cap_mim_m3_1  w=22.5 l=52.5

.ends hebvco_core
