hebvco frequency against VTUNE at seven points for two band codes
* ==============================================================================
* tune_sweep.spice    Seven VTUNE points for two band codes
* ==============================================================================
* The extracted core starts from the coil's noise at code_up with VTUNE at 0
* and settles for 700 ns. VTUNE then steps up by VDD / 6 every 250 ns to VDD,
* the bits change to code_down, and VTUNE steps back down to 0, so every
* step moves the carrier by one point of one curve. Each setting is judged
* over its last 100 ns. The sequencer is replaced by ON and PRESET sources as
* in the noise bench, which saves the co-simulation.
*
* Every source is a smooth tanh edge from a behavioural source, so the
* schedule sets no breakpoints (design note "Time steps and breakpoints in
* long transients"). The node phase counts the settings for the post script.

.include circuit/vco_feed.spice
.include circuit/hebvco_core.spice

* ------------------------------------------------------------------------------
* Band codes and schedule
* ------------------------------------------------------------------------------

.param code_up   = 0
.param code_down = 1
.param settle    = 700n
.param step      = 250n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

* ------------------------------------------------------------------------------
* VTUNE
* ------------------------------------------------------------------------------
* The pin's current is read in Vprobe, between the 20 pF and the pin, so the
* charge of each step gives the pin's capacitance with the carrier running.

Bvtune      vtune_src   0           V = {(vdd/6)}*0.5*(
+   tanh((time - {(settle +  0*step)})/91p) + tanh((time - {(settle +  1*step)})/91p)
+ + tanh((time - {(settle +  2*step)})/91p) + tanh((time - {(settle +  3*step)})/91p)
+ + tanh((time - {(settle +  4*step)})/91p) + tanh((time - {(settle +  5*step)})/91p)
+ - tanh((time - {(settle +  7*step)})/91p) - tanh((time - {(settle +  8*step)})/91p)
+ - tanh((time - {(settle +  9*step)})/91p) - tanh((time - {(settle + 10*step)})/91p)
+ - tanh((time - {(settle + 11*step)})/91p) - tanh((time - {(settle + 12*step)})/91p))
Rvtune      vtune_src   vtune_rc    1k
Cvtune      vtune_rc    0           20p
Vprobe      vtune_rc    vtune       0

* ------------------------------------------------------------------------------
* Band bits
* ------------------------------------------------------------------------------
* The bits change 0.5 ns after the last VTUNE step of code_up.

Bb2         b2_src      0           V = {vddd}*({(floor(code_up/4))} + ({(floor(code_down/4))} - {(floor(code_up/4))})
+                                       *0.5*(1 + tanh((time - {(settle + 6*step + 0.5n)})/91p)))
Rb2         b2_src      b2          100
Bb1         b1_src      0           V = {vddd}*({(floor(code_up/2) - 2*floor(code_up/4))}
+                                       + ({(floor(code_down/2) - 2*floor(code_down/4))} - {(floor(code_up/2) - 2*floor(code_up/4))})
+                                       *0.5*(1 + tanh((time - {(settle + 6*step + 0.5n)})/91p)))
Rb1         b1_src      b1          100
Bb0         b0_src      0           V = {vddd}*({(code_up - 2*floor(code_up/2))}
+                                       + ({(code_down - 2*floor(code_down/2))} - {(code_up - 2*floor(code_up/2))})
+                                       *0.5*(1 + tanh((time - {(settle + 6*step + 0.5n)})/91p)))
Rb0         b0_src      b0          100

* ------------------------------------------------------------------------------
* ON, PRESET and the setting count
* ------------------------------------------------------------------------------
* ON and PRESET rise together at 2 ns and the preset is released 150 ns
* later, as in the noise bench.

Bon         on_src      0           V = {vddd}*0.5*(1 + tanh((time - 2n)/91p))
Ron         on_src      on          100
Bpreset     preset_src  0           V = {vddd}*0.25*(1 + tanh((time - 2n)/91p))*(1 - tanh((time - 152n)/91p))
Rpreset     preset_src  preset      100

Bphase      phase       0           V = 0.5*(13
+ + tanh((time - {(settle +  0*step)})/91p) + tanh((time - {(settle +  1*step)})/91p)
+ + tanh((time - {(settle +  2*step)})/91p) + tanh((time - {(settle +  3*step)})/91p)
+ + tanh((time - {(settle +  4*step)})/91p) + tanh((time - {(settle +  5*step)})/91p)
+ + tanh((time - {(settle +  6*step)})/91p) + tanh((time - {(settle +  7*step)})/91p)
+ + tanh((time - {(settle +  8*step)})/91p) + tanh((time - {(settle +  9*step)})/91p)
+ + tanh((time - {(settle + 10*step)})/91p) + tanh((time - {(settle + 11*step)})/91p)
+ + tanh((time - {(settle + 12*step)})/91p))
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

.save v(tankp) v(tankn) v(xcore.body) v(b2) v(b1) v(b0) v(vtune) i(vprobe) v(phase)
.tran 5p {settle + 13*step} 0 9.9p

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
let ivtune = i(vprobe)
let phase = v(phase)
wrdata tune_sweep.dat vdiff tankp tankn body b2 b1 b0 vtune ivtune phase
.endc

.end
