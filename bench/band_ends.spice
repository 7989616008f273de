hebvco band ends: code 7 at VTUNE 0.1 V, then code 0 at VDD - 0.1 V
* ==============================================================================
* band_ends.spice    Lowest and highest band settings in one transient
* ==============================================================================
* The extracted core starts from the coil's noise at code 7 with VTUNE at
* 0.1 V. At 950 ns the bits change to code 0 and VTUNE ramps in 50 ns to
* VDD - 0.1 V, which is held to 1450 ns. Each setting is judged over its
* last 100 ns. ON and PRESET come from sources timed as REF edges 2 and 10.
*
* Every source is a smooth tanh edge from a behavioural source, so the
* schedule sets no breakpoints. The node phase counts the settings for the
* post script.

.include circuit/vco_feed.spice
.include circuit/hebvco_core.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------

.param change = 950n
.param ramp   = 50n
.param finish = 1450n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

* ------------------------------------------------------------------------------
* VTUNE and band bits
* ------------------------------------------------------------------------------
* The ramp is a raised cosine between 0.1 V and VDD - 0.1 V. The bits fall
* 0.5 ns after it starts.

Bvtune      vtune_src   0           V = 0.1 + {(vdd - 0.2)}*(time > {change})*(time < {(change + ramp)})
+                                       *0.5*(1 - cos(pi*(time - {change})/{ramp}))
+                                       + {(vdd - 0.2)}*(time >= {(change + ramp)})
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p

Bbits       bits_src    0           V = {vddd}*0.5*(1 - tanh((time - {(change + 0.5n)})/91p))
Rb2         bits_src    b2          100
Rb1         bits_src    b1          100
Rb0         bits_src    b0          100

* ------------------------------------------------------------------------------
* ON, PRESET and the setting count
* ------------------------------------------------------------------------------

Bon         on_src      0           V = {vddd}*0.5*(1 + tanh((time - 40n)/91p))
Ron         on_src      on          100
Bpreset     preset_src  0           V = {vddd}*0.25*(1 + tanh((time - 40n)/91p))*(1 - tanh((time - 300n)/91p))
Rpreset     preset_src  preset      100

Bphase      phase       0           V = 0.5*(1 + tanh((time - {change})/91p))
Rphase      phase       0           1meg

* ------------------------------------------------------------------------------
* Core, coil and loads
* ------------------------------------------------------------------------------
* The coil's noise is held for 1 ns, as in the tune bench, because only
* settled figures are taken.

xcore       tankp tankn vtune b2 b1 b0 on preset outp outn vdd vddd 0   hebvco_core
xfeed       tankp tankn vdd                                             vco_feed  noise_step=1n
Coutp       outp        0           20f
Coutn       outn        0           20f

.save v(tankp) v(tankn) v(xcore.body) v(b2) v(b1) v(b0) v(vtune) v(phase)
.tran 5p {finish} 0 9.9p

.control
set wr_singlescale
set wr_vecnames
run

let vdiff = v(tankp) - v(tankn)
let tankp = v(tankp)
let tankn = v(tankn)
let body = v(xcore.body)
let b2 = v(b2)
let b1 = v(b1)
let b0 = v(b0)
let vtune = v(vtune)
let phase = v(phase)
wrdata band_ends.dat vdiff tankp tankn body b2 b1 b0 vtune phase
.endc

.end
