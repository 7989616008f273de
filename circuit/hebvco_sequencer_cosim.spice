* ==============================================================================
* hebvco_sequencer_cosim.spice    Sequencer as Icarus co-simulation
* ==============================================================================
* The Icarus image is build/rtl/hebvco_sequencer.vvp (make rtl). Its own
* supply current is not simulated here, only that of the kit cells.

.subckt hebvco_sequencer REF EN ON PRESET READY VDDD VSS

* ------------------------------------------------------------------------------
* Input receivers
* ------------------------------------------------------------------------------

xref_in     REF      VSS VSS VDDD VDDD  ref_rx     sky130_fd_sc_hd__buf_1
xen_in      EN       VSS VSS VDDD VDDD  en_rx      sky130_fd_sc_hd__buf_1

Cwire_ref_rx   ref_rx   VSS   2f
Cwire_en_rx    en_rx    VSS   2f

* ------------------------------------------------------------------------------
* Bridges and the Icarus image
* ------------------------------------------------------------------------------
* One threshold at mid-rail in the ADC bridge, so the Verilog never sees an
* unknown level on REF or EN (a 0 to X step would count as a clock edge).
* Every bridge and the d_cosim output take 100 ps instead of the 1 ns
* defaults, which would eat most of the READY timing margin.

aref_adc    [ref_rx en_rx]  [ref_d en_d]                    sequencer_adc
acore       [ref_d en_d]    [on_d preset_d ready_d]         sequencer_rtl
aout_dac    [on_d preset_d ready_d]  [on_dac preset_dac ready_dac]  sequencer_dac

.model sequencer_adc  adc_bridge  (in_low = {0.5*vddd}  in_high = {0.5*vddd}
+                                  rise_delay = 100p  fall_delay = 100p)
.model sequencer_rtl  d_cosim     (simulation = "ivlng"  delay = 100p
+                                  sim_args = ["$ROOT/build/rtl/hebvco_sequencer.vvp"])
.model sequencer_dac  dac_bridge  (out_low = 0  out_high = {vddd}  out_undef = {0.5*vddd}
+                                  t_rise = 100p  t_fall = 100p)

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

xon_out     on_dac      VSS VSS VDDD VDDD  ON       sky130_fd_sc_hd__buf_2
xpreset_out preset_dac  VSS VSS VDDD VDDD  PRESET   sky130_fd_sc_hd__buf_2
xready_out  ready_dac   VSS VSS VDDD VDDD  READY    sky130_fd_sc_hd__buf_2

.ends hebvco_sequencer
