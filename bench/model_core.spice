hebvco model fit: core start-up, preset and body loop at one setting
* ==============================================================================
* model_core.spice    Core transient for the model fit
* ==============================================================================
* The core with its coil, ON and PRESET driven from sources as the sequencer
* drives them: both rise at 10 ns, PRESET falls 300 ns later, as the
* sequencer releases it, and ON falls at 1560 ns. The detector's filter
* bypass opens about 0.7 us after the release, and BODY then settles with
* 0.2 to 0.5 us, so the loop is fitted over 1.25 us.
* The model takes its growth rate, preset, body loop and power-down decay
* from this run. The coil's noise is held for 1 ns, as in the wake bench.

.include circuit/vco_feed.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

* ------------------------------------------------------------------------------
* Band setting
* ------------------------------------------------------------------------------

.param bit2    = 1
.param bit1    = 0
.param bit0    = 0
.param vtune_v = {vdd - 0.1}

Vvtune      vtune_src   0           {vtune_v}
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p

Vb2         b2_src      0           {bit2*vddd}
Rb2         b2_src      b2          100
Vb1         b1_src      0           {bit1*vddd}
Rb1         b1_src      b1          100
Vb0         b0_src      0           {bit0*vddd}
Rb0         b0_src      b0          100

* ------------------------------------------------------------------------------
* ON and PRESET
* ------------------------------------------------------------------------------
* Smooth edges with 200 ps from 10 % to 90 %, through the 100 ohm of a
* logic output.

.param on_time      = 10n
.param release_time = 310n
.param off_time     = 1560n

Bon         on_src      0           V = {vddd}*0.25*(1 + tanh((time - on_time)/91p))*(1 - tanh((time - off_time)/91p))
Ron         on_src      on          100
Bpreset     preset_src  0           V = {vddd}*0.25*(1 + tanh((time - on_time)/91p))*(1 - tanh((time - release_time)/91p))
Rpreset     preset_src  preset      100

* ------------------------------------------------------------------------------
* Core, coil and loads
* ------------------------------------------------------------------------------

xcore       tankp tankn vtune b2 b1 b0 on preset outp outn vdd vddd 0   hebvco_core
xfeed       tankp tankn vdd                                             vco_feed  noise_step=1n
Coutp       outp        0           20f
Coutn       outn        0           20f

.save v(tankp) v(tankn) v(xcore.body) v(on) v(preset)

.control
set wr_singlescale
set wr_vecnames
tran 5p 1600n 0 9.9p
let vdiff = v(tankp) - v(tankn)
let body = v(xcore.body)
let on = v(on)
let preset = v(preset)
wrdata core.dat vdiff body on preset
.endc

.end
