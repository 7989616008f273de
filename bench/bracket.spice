bracket: pair swing against a forced body voltage
* ==============================================================================
* bracket.spice    Swing, current and drain peak at forced BODY
* ==============================================================================

.include circuit/vco_coil.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The coil tap has its own 1 ohm feed, so the drop across it is the pair's
* current alone.

vsup     sup     0      {vdd}
rvdd     sup     vdd    1
rcoil    sup     vddc   1
vsupd    supd    0      {vddd}
rvddd    supd    vddd   10

vvtune   vtsrc   0      {vdd/2}
rvtune   vtsrc   vtune  1k
cvtune   vtune   0      20p

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* Band code 4 (mid-band), ON high from 1 ns, PRESET low.

vb2      b2src   0      pwl(0 0 1n 0 1.2n {vddd})
vb1      b1src   0      0
vb0      b0src   0      0
von      onsrc   0      pwl(0 0 1n 0 1.2n {vddd})
vpreset  presrc  0      0
rb2      b2src   b2     100
rb1      b1src   b1     100
rb0      b0src   b0     100
ron      onsrc   on     100
rpreset  presrc  preset 100

* ------------------------------------------------------------------------------
* Forced body
* ------------------------------------------------------------------------------
* 0.40 V first for a quick start, then 0.20 V and 0 V, each held long
* enough for the envelope to settle.

vbody    body    0      pwl(0 0.4 250n 0.4 251n 0.2 400n 0.2 401n 0 550n 0)

* ------------------------------------------------------------------------------
* Core without the detector
* ------------------------------------------------------------------------------

xpair    tankp tankn src body vdd                        vco_pair
xbias    src vpre on preset vdd vddd 0                   vco_bias
xtank    tankp tankn vtune b2 b1 b0 vdd vddd 0           vco_tank
xbuffer  tankp tankn outp outn on vdd vddd 0             vco_buffer

cwire_tankp   tankp   0  15f
cwire_tankn   tankn   0  15f
cwire_src     src     0  8f
cwire_vpre    vpre    0  4f
cwire_on      on      0  10f
cwire_preset  preset  0  8f

cload_p  outp    0      20f
cload_n  outn    0      20f

* ------------------------------------------------------------------------------
* Coil
* ------------------------------------------------------------------------------

rroute_p tankp   coilp  0.25
rroute_n tankn   coiln  0.25
xcoil    coilp coiln vddc                                vco_coil

* ------------------------------------------------------------------------------
* Start-up noise
* ------------------------------------------------------------------------------
* Gaussian current held for 10 ps, sigma = sqrt(4 k T / Rp / (2 x 10 ps))
* with Rp 700 ohm at 300 K, which is 1.09 uA.

inoise   tankp   tankn  dc 0 trrandom(2 10p 0 1.09u 0)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.save v(tankp) v(tankn) v(sup) v(vddc)
.tran 10p 550n 0 10p

.meas tran swing_b040_vpp  pp  par('v(tankp)-v(tankn)')  from=230n to=250n
.meas tran swing_b020_vpp  pp  par('v(tankp)-v(tankn)')  from=380n to=400n
.meas tran swing_b000_vpp  pp  par('v(tankp)-v(tankn)')  from=530n to=550n

.meas tran ipair_b040_a  avg par('v(sup)-v(vddc)')   from=230n to=250n
.meas tran ipair_b020_a  avg par('v(sup)-v(vddc)')   from=380n to=400n
.meas tran ipair_b000_a  avg par('v(sup)-v(vddc)')   from=530n to=550n
.meas tran ipair_b040_ma   param='ipair_b040_a*1000'
.meas tran ipair_b020_ma   param='ipair_b020_a*1000'
.meas tran ipair_b000_ma   param='ipair_b000_a*1000'

.meas tran peakp_b040      max v(tankp)        from=230n to=250n
.meas tran peakn_b040      max v(tankn)        from=230n to=250n
.meas tran peakp_b020      max v(tankp)        from=380n to=400n
.meas tran peakn_b020      max v(tankn)        from=380n to=400n
.meas tran peakp_b000      max v(tankp)        from=530n to=550n
.meas tran peakn_b000      max v(tankn)        from=530n to=550n
.meas tran drain_b040_v    param='max(peakp_b040,peakn_b040)'
.meas tran drain_b020_v    param='max(peakp_b020,peakn_b020)'
.meas tran drain_b000_v    param='max(peakp_b000,peakn_b000)'

.end
