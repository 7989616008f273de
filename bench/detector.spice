detector: body preset, release and settling of the body loop
* ==============================================================================
* detector.spice    Body preset, release and loop settling
* ==============================================================================

.include circuit/vco_feed.spice
.include circuit/hebvco_core.spice

* ------------------------------------------------------------------------------
* Band setting
* ------------------------------------------------------------------------------
* Code 4 at mid VTUNE by default. The band ends are run by overriding these,
* for example code 7 with VTUNE at 0.1 V at the slow corner.

.param bit2    = 1
.param bit1    = 0
.param bit0    = 0
.param vtune_v = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsup     sup     0      {vdd}
rvdd     sup     vdd    1
vsupd    supd    0      {vddd}
rvddd    supd    vddd   10

vvtune   vtsrc   0      {vtune_v}
rvtune   vtsrc   vtune  1k
cvtune   vtune   0      20p

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* ON and PRESET rise together at 40 ns and PRESET falls at 300 ns, as at
* REF edges 2 and 10.

vb2      b2src   0      {bit2*vddd}
vb1      b1src   0      {bit1*vddd}
vb0      b0src   0      {bit0*vddd}
von      onsrc   0      pwl(0 0 40n 0 40.2n {vddd})
vpreset  presrc  0      pwl(0 0 40n 0 40.2n {vddd} 300n {vddd} 300.2n 0)
rb2      b2src   b2     100
rb1      b1src   b1     100
rb0      b0src   b0     100
ron      onsrc   on     100
rpreset  presrc  preset 100

* ------------------------------------------------------------------------------
* Core and coil
* ------------------------------------------------------------------------------

xcore    tankp tankn vtune b2 b1 b0 on preset outp outn vdd vddd 0   hebvco_core
cload_p  outp    0      20f
cload_n  outn    0      20f

xfeed    tankp tankn vdd                                             vco_feed  noise_step=1n

* ------------------------------------------------------------------------------
* Start-up noise
* ------------------------------------------------------------------------------
* The coil model's own seeded noise current starts the oscillator. It is
* held for 1 ns rather than 50 ps, because this bench judges the body's
* level and not the start-up, and each new noise value is a breakpoint that
* the body_ceiling_mismatch row pays for eight times. A second source held
* for 10 ps was dropped for the same reason.

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The hold pole is taken by the ceiling bench. A fit here from BODY at the
* release failed with a log of a negative ratio wherever BODY settles below
* its value 60 ns after the release (fast_cold, and ff with res and cap high).
* BODY's ripple is taken over three 100 ns windows, and its drift as the
* change of its mean from 950 to 1050 ns to 1100 to 1200 ns. Most of the
* ripple is feedthrough at twice the carrier, which the drift leaves out, so
* a limit cycle of the loop shows as drift or as ripple that grows from
* window to window.

.save v(tankp) v(tankn) v(xcore.body) v(sup) v(vdd)
.tran 10p 1200n 0 10p

.meas tran body_max_v        max v(xcore.body)   from=0 to=1200n
.meas tran body_preset_v     find v(xcore.body)  at=300n
.meas tran body_final_v      avg v(xcore.body)   from=1100n to=1200n
.meas tran body_700_v        find v(xcore.body)  at=700n
.meas tran body_1000_v       find v(xcore.body)  at=1000n
.meas tran body_1050_v       avg v(xcore.body)   from=950n to=1050n
.meas tran body_drift_mv     param='(body_final_v-body_1050_v)*1000'
.meas tran body_ripple_900_v  pp  v(xcore.body)  from=800n to=900n
.meas tran body_ripple_1050_v pp  v(xcore.body)  from=950n to=1050n
.meas tran body_ripple_v      pp  v(xcore.body)  from=1100n to=1200n

.meas tran swing_preset_vpp  pp  par('v(tankp)-v(tankn)')  from=280n to=300n
.meas tran swing_700_vpp     pp  par('v(tankp)-v(tankn)')  from=680n to=700n
.meas tran swing_1000_vpp    pp  par('v(tankp)-v(tankn)')  from=980n to=1000n
.meas tran swing_final_vpp   pp  par('v(tankp)-v(tankn)')  from=1180n to=1200n
.meas tran idd_a             avg par('(v(sup)-v(vdd))')    from=1100n to=1200n
.meas tran idd_ma            param='idd_a*1000'

.end
