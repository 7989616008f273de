* ==============================================================================
* hebvco.spice    Macro top: core, coil, routes and sequencer
* ==============================================================================
* The sequencer subcircuit is not defined here. A bench includes either the
* co-simulated one (circuit/hebvco_sequencer_cosim.spice) or the synthesised
* kit cells (build/rtl/hebvco_sequencer_gates.spice); both have the same ports.

.include circuit/vco_feed.spice
.include circuit/hebvco_core.spice

.subckt hebvco VDD VDDD VSS VTUNE B2 B1 B0 EN REF OUTP OUTN READY  coil_noise_step=50p

xcore       TANKP TANKN VTUNE B2 B1 B0 ON PRESET OUTP OUTN VDD VDDD VSS   hebvco_core
xsequencer  REF EN ON PRESET READY VDDD VSS                              hebvco_sequencer

xfeed       TANKP TANKN VDD                                               vco_feed  noise_step={coil_noise_step}

* The island's deep n-well (42.2 x 16.8 um drawn, 710 um2, 118 um around)
* sits on VDD over the substrate. Magic extracts no device for it.

xdnw        VSS VDD     sky130_fd_pr__model__parasitic__diode_ps2dn  area=709.6 perim=118.0

.ends hebvco
