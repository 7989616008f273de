bracket: pair swing against a forced body voltage
* ==============================================================================
* bracket.spice    Swing, current and drain peak at forced BODY
* ==============================================================================

.include circuit/vco_feed.spice

* ------------------------------------------------------------------------------
* Band setting and body steps
* ------------------------------------------------------------------------------
* Code 4 at mid VTUNE by default, and the band ends by overriding these. The
* body starts at body_start for a quick start, then steps to body_mid and to
* body_end.

.param bit2       = 1
.param bit1       = 0
.param bit0       = 0
.param vtune_v    = {vdd/2}
.param body_start = 0.40
.param body_mid   = 0.20
.param body_end   = 0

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

vvtune   vtsrc   0      {vtune_v}
rvtune   vtsrc   vtune  1k
cvtune   vtune   0      20p

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* ON high from 1 ns, PRESET low.

vb2      b2src   0      {bit2*vddd}
vb1      b1src   0      {bit1*vddd}
vb0      b0src   0      {bit0*vddd}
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
* Each level is held long enough for the envelope to settle.

vbody    body    0      pwl(0 {body_start} 250n {body_start} 251n {body_mid} 400n {body_mid}
+                           401n {body_end} 550n {body_end})

* ------------------------------------------------------------------------------
* Core without the detector
* ------------------------------------------------------------------------------

xpair    tankp tankn src body vdd                        vco_pair
xsegment tankp tankn body on b2 vddd 0                   vco_segment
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

xfeed    tankp tankn vddc                                vco_feed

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

.meas tran swing_start_vpp  pp  par('v(tankp)-v(tankn)')  from=230n to=250n
.meas tran swing_mid_vpp  pp  par('v(tankp)-v(tankn)')  from=380n to=400n
.meas tran swing_end_vpp  pp  par('v(tankp)-v(tankn)')  from=530n to=550n

.meas tran tstart_1   when par('v(tankp)-v(tankn)')=0 rise=1  td=200n
.meas tran tstart_21  when par('v(tankp)-v(tankn)')=0 rise=21 td=200n
.meas tran freq_start_ghz  param='20/(tstart_21-tstart_1)/1e9'

.meas tran ipair_start_a  avg par('v(sup)-v(vddc)')   from=230n to=250n
.meas tran ipair_mid_a  avg par('v(sup)-v(vddc)')   from=380n to=400n
.meas tran ipair_end_a  avg par('v(sup)-v(vddc)')   from=530n to=550n
.meas tran ipair_start_ma   param='ipair_start_a*1000'
.meas tran ipair_mid_ma   param='ipair_mid_a*1000'
.meas tran ipair_end_ma   param='ipair_end_a*1000'

.meas tran peakp_start      max v(tankp)        from=230n to=250n
.meas tran peakn_start      max v(tankn)        from=230n to=250n
.meas tran peakp_mid      max v(tankp)        from=380n to=400n
.meas tran peakn_mid      max v(tankn)        from=380n to=400n
.meas tran peakp_end      max v(tankp)        from=530n to=550n
.meas tran peakn_end      max v(tankn)        from=530n to=550n
.meas tran drain_start_v    param='max(peakp_start,peakn_start)'
.meas tran drain_mid_v    param='max(peakp_mid,peakn_mid)'
.meas tran drain_end_v    param='max(peakp_end,peakn_end)'

.end
