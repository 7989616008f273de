hebvco carrier frequency at two forced BODY levels
* ==============================================================================
* body_gain.spice    Carrier frequency against a forced BODY
* ==============================================================================
* The extracted core starts from the coil's noise at code 3 and mid VTUNE
* and settles with its body loop closed until 800 ns. BODY is then forced
* to its settled value plus body_step until 1050 ns and minus body_step
* until 1300 ns. Each setting is judged over its last 100 ns.
*
* BODY is an inner net of the core, so the hold and force sources below
* reach it by its flattened name, xcore.body. The settled value is tracked
* on Chold with a 20 ns time constant and held from 795 ns. The force is a
* conductance of 1 S to the held value plus the offset, switched in by a
* smooth edge, which overrides the detector's hold capacitor within a few
* picoseconds and sets no breakpoint.

.include circuit/vco_feed.spice
.include circuit/hebvco_core.spice

.param bit2      = 0
.param bit1      = 1
.param bit0      = 1
.param vtune_v   = {vdd/2}
.param body_step = 30m

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

Vvtune      vtune_src   0           {vtune_v}
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p

Vb2         b2_src      0           {bit2*vddd}
Rb2         b2_src      b2          100
Vb1         b1_src      0           {bit1*vddd}
Rb1         b1_src      b1          100
Vb0         b0_src      0           {bit0*vddd}
Rb0         b0_src      b0          100

* ON and PRESET as in the noise bench, the preset released at 152 ns.
Bon         on_src      0           V = {vddd}*0.5*(1 + tanh((time - 2n)/91p))
Ron         on_src      on          100
Bpreset     preset_src  0           V = {vddd}*0.25*(1 + tanh((time - 2n)/91p))*(1 - tanh((time - 152n)/91p))
Rpreset     preset_src  preset      100

* ------------------------------------------------------------------------------
* Hold and force of BODY
* ------------------------------------------------------------------------------

Bhold       hold        0           I = 0.25m*(1 - tanh((time - 795n)/91p))*(v(hold) - v(xcore.body))
Chold       hold        0           10p
Boffset     offset      0           V = {body_step}*(0.5*(1 + tanh((time - 800n)/91p)) - (1 + tanh((time - 1050n)/91p)))
Bforce      xcore.body  0           I = 0.5*(1 + tanh((time - 800n)/91p))*(v(xcore.body) - v(hold) - v(offset))

Bphase      phase       0           V = 0.5*(2 + tanh((time - 800n)/91p) + tanh((time - 1050n)/91p))
Rphase      phase       0           1meg

* ------------------------------------------------------------------------------
* Core, coil and loads
* ------------------------------------------------------------------------------

xcore       tankp tankn vtune b2 b1 b0 on preset outp outn vdd vddd 0   hebvco_core
xfeed       tankp tankn vdd                                             vco_feed  noise_step=1n
Coutp       outp        0           20f
Coutn       outn        0           20f

.save v(tankp) v(tankn) v(xcore.body) v(vtune) v(hold) v(phase)
.tran 5p 1300n 0 9.9p

.control
set wr_singlescale
set wr_vecnames
run

let vdiff = v(tankp) - v(tankn)
let tankp = v(tankp)
let tankn = v(tankn)
let body = v(xcore.body)
let vtune = v(vtune)
let hold = v(hold)
let phase = v(phase)
wrdata body_gain.dat vdiff tankp tankn body vtune hold phase
.endc

.end
