hebvco phase-noise estimate inputs from .noise, AC and the settled carrier
* ==============================================================================
* noise.spice    Leeson phase-noise estimate inputs
* ==============================================================================
* ngspice has no periodic noise analysis, so pn_1mhz_dbc from this bench is a
* Leeson estimate and is printed as one. The deck holds two copies of the
* core at code 3 and mid VTUNE. The oscillator copy gives the settled swing
* and frequency from a transient. The open-loop copy gives the tank Q from
* AC and the pair's noise current density at the tank from .noise, at the
* same bias. measure.leeson combines them.

.include circuit/vco_feed.spice

* KLU gives wrong .noise results, so the sparse solver is forced here.
.options sparse

* BODY is held at its settled value instead of being driven by the detector:
* 0.31 V, from the detector bench at typical on the schematic.
.param body_settled = 0.31

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each copy has its own supply, so the open-loop copy's AC and noise see no
* coupling from the oscillating copy.

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvdd2       vdd2_src    0           {vdd}
Rvdd2       vdd2_src    vdd2        1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

Vvtune      vtune_src   0           {vdd/2}
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p
Vvtune2     vtune2_src  0           {vdd/2}
Rvtune2     vtune2_src  vtune2      1k
Cvtune2     vtune2      0           20p

Vb2         b2_src      0           0
Rb2         b2_src      b2          100
Vb1         b1_src      0           {vddd}
Rb1         b1_src      b1          100
Vb0         b0_src      0           {vddd}
Rb0         b0_src      b0          100
Von         on_src      0           {vddd}
Ron         on_src      on          100
Vpreset     preset_src  0           0
Rpreset     preset_src  preset      100

Vbody       body_src    0           {body_settled}
Rbody       body_src    body        1k

* ------------------------------------------------------------------------------
* Oscillator copy
* ------------------------------------------------------------------------------

xpair       tankp tankn src body vdd                        vco_pair
xsegment    tankp tankn body on b2 vddd 0                   vco_segment
xbias       src vpre on preset vdd vddd 0                   vco_bias
xtank       tankp tankn vtune b2 b1 b0 vdd vddd 0           vco_tank
xbuffer     tankp tankn outp outn on vdd vddd 0             vco_buffer
Coutp       outp        0           20f
Coutn       outn        0           20f

xfeed       tankp tankn vdd                                 vco_feed

* Estimated core wiring and detector input. The drawn core adds about
* 37 fF a side on the tank nodes, against the 15 fF here.
Cwire_p     tankp       0           15f
Cwire_n     tankn       0           15f
Cwire_src   src         0           8f
Cdet_p      tankp       0           5f
Cdet_n      tankn       0           5f

* ------------------------------------------------------------------------------
* Open-loop copy
* ------------------------------------------------------------------------------
* Each pair instance keeps one device with its drain on the tank and its
* gate on VDD, and one with its gate on the tank and its drain on VDD. The
* tank therefore sees the pair's noise, output conductance and capacitance
* with no regeneration. Each instance has its own footer, so every device
* sits at the DC operating point of the closed pair. The 100 pF at each SRC
* stands for the virtual ground that SRC is for differential signals.

xpairp2     tankp2 vdd2 srcp2 body vdd2                     vco_pair
xpairn2     vdd2 tankn2 srcn2 body vdd2                     vco_pair
* The segment is off at code 3 and adds only its capacitance.
xsegment2   tankp2 tankn2 body on b2 vddd 0                 vco_segment
xbiasp2     srcp2 vprep2 on preset vdd2 vddd 0              vco_bias
xbiasn2     srcn2 vpren2 on preset vdd2 vddd 0              vco_bias
Csrcp2      srcp2       0           100p
Csrcn2      srcn2       0           100p
xtank2      tankp2 tankn2 vtune2 b2 b1 b0 vdd2 vddd 0       vco_tank
xbuffer2    tankp2 tankn2 outp2 outn2 on vdd2 vddd 0        vco_buffer
Coutp2      outp2       0           20f
Coutn2      outn2       0           20f

xfeed2      tankp2 tankn2 vdd2                              vco_feed

Cwire_p2    tankp2      0           15f
Cwire_n2    tankn2      0           15f
Cdet_p2     tankp2      0           5f
Cdet_n2     tankn2      0           5f

* differential probe
Iprobe      tankn2      tankp2      dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
echo "temp_c $temp" > noise_temp.txt

* ------------------------------------------------------------------------------
* Tank impedance
* ------------------------------------------------------------------------------

ac lin 2801 1.8g 3.2g
let zre = real(v(tankp2) - v(tankn2))
let zim = imag(v(tankp2) - v(tankn2))
wrdata noise_tank.dat zre zim
meas ac f_open when zim = 0 cross = 1
let f_from = f_open - 2e6
let f_to = f_open + 2e6

* ------------------------------------------------------------------------------
* Noise at the tank
* ------------------------------------------------------------------------------
* Summary points make ngspice keep each device's contribution. The pair's
* devices are the active noise, picked out by measure.leeson, because the
* extraction names them by finger. Footer noise is common mode and is
* shunted by the SRC capacitors.

noise v(tankp2, tankn2) iprobe lin 5 $&f_from $&f_to 1
setplot noise1
wrdata noise_density.dat all

* ------------------------------------------------------------------------------
* Settled carrier
* ------------------------------------------------------------------------------
* The oscillator starts from the coil's seeded noise alone. At the slow
* corner the swing still grows by 0.1 % a cycle at 95 ns, so the record runs
* to 140 ns and the last 20 ns are used.

save tankp tankn
tran 5p 140n 100n 5p
let vdiff = v(tankp) - v(tankn)
wrdata noise_carrier.dat vdiff
.endc

.end
