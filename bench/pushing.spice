hebvco supply pushing and VTUNE steps at mid VTUNE
* ==============================================================================
* pushing.spice    Supply pushing and small VTUNE steps
* ==============================================================================
* The extracted core starts from the coil's noise at code 3 and mid VTUNE
* and settles with its body loop closed until 800 ns. VTUNE then steps to
* mid + vtune_step until 1100 ns and to mid - vtune_step until 1400 ns, and
* returns to mid while VDD steps to VDD + vdd_step until 1900 ns and to
* VDD - vdd_step until 2400 ns. The body loop stays closed, so the pushing
* includes its response, and the VDD steps last 500 ns for the loop to
* settle (time constant about 100 ns at typical). VTUNE and VDDD do not
* follow VDD. Each setting is judged over its last 100 ns.

.include circuit/vco_feed.spice
.include circuit/hebvco_core.spice

.param bit2       = 0
.param bit1       = 1
.param bit0       = 1
.param vtune_step = 10m
.param vdd_step   = 20m

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Bvdd        vdd_src     0           V = {vdd} + {vdd_step}*(0.5*(1 + tanh((time - 1400n)/91p))
+                                       - (1 + tanh((time - 1900n)/91p)))
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

* ------------------------------------------------------------------------------
* VTUNE and band bits
* ------------------------------------------------------------------------------
* The pin's current is read in Vprobe, as in the tune sweep.

Bvtune      vtune_src   0           V = {(vdd/2)} + {vtune_step}*(0.5*(1 + tanh((time - 800n)/91p))
+                                       - (1 + tanh((time - 1100n)/91p)) + 0.5*(1 + tanh((time - 1400n)/91p)))
Rvtune      vtune_src   vtune_rc    1k
Cvtune      vtune_rc    0           20p
Vprobe      vtune_rc    vtune       0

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

Bphase      phase       0           V = 0.5*(4 + tanh((time - 800n)/91p) + tanh((time - 1100n)/91p)
+                                       + tanh((time - 1400n)/91p) + tanh((time - 1900n)/91p))
Rphase      phase       0           1meg

* ------------------------------------------------------------------------------
* Core, coil and loads
* ------------------------------------------------------------------------------

xcore       tankp tankn vtune b2 b1 b0 on preset outp outn vdd vddd 0   hebvco_core
xfeed       tankp tankn vdd                                             vco_feed  noise_step=1n
Coutp       outp        0           20f
Coutn       outn        0           20f

.save v(tankp) v(tankn) v(xcore.body) v(vtune) i(vprobe) v(vdd) v(phase)
.tran 5p 2400n 0 9.9p

.control
set wr_singlescale
set wr_vecnames
run

let vdiff = v(tankp) - v(tankn)
let tankp = v(tankp)
let tankn = v(tankn)
let body = v(xcore.body)
let vtune = v(vtune)
let ivtune = i(vprobe)
let vdd = v(vdd)
let phase = v(phase)
wrdata pushing.dat vdiff tankp tankn body vtune ivtune vdd phase
.endc

.end
