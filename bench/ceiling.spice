ceiling: start-up, level and release of the body ceiling at zero swing
* ==============================================================================
* ceiling.spice    Body ceiling start-up, level and release
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and preset divider
* ------------------------------------------------------------------------------

vsup     sup     0      {vdd}
rvdd     sup     vdd    1
vsupd    supd    0      {vddd}
rvddd    supd    vddd   10

xbias    src vpre on preset vdd vddd 0                 vco_bias
rsrc     vdd     src    100k
cwire_vpre vpre  0      4f

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* ON and PRESET rise at 40 ns, PRESET falls at 300 ns as at REF edges 2
* and 10, and ON falls at 2500 ns for the power-down figures.

von      onsrc   0      pwl(0 0 40n 0 40.2n {vddd} 2500n {vddd} 2500.2n 0)
vpreset  presrc  0      pwl(0 0 40n 0 40.2n {vddd} 300n {vddd} 300.2n 0)
ron      onsrc   on     100
rpreset  presrc  preset 100
cwire_on     on     0   10f
cwire_preset preset 0   8f

* ------------------------------------------------------------------------------
* Detector at zero swing
* ------------------------------------------------------------------------------
* The tank nodes sit at VDD through the coil, so the sampler is off and BODY
* rests on the ceiling once released.

rtankp   vdd     tankp  1
rtankn   vdd     tankn  1
xdut     tankp tankn body vpre preset on vdd vddd 0    vco_detector
cwire_body body  0      6f

* A 100 nA test current into BODY from 2050 to 2450 ns gives the ceiling's
* source resistance and the pole that it makes with the hold capacitor.
itest    0       body   pwl(0 0 2050n 0 2051n 100n 2450n 100n 2451n 0)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The ceiling's level is its mean over 2000 to 2050 ns, with BODY resting
* on it for 1700 ns, several of its poles. The start-up figures are the
* distance from that level 50 to 250 ns after ON, the last 10 ns before the
* release. The sampler's leakage into BODY at zero swing flows through the
* ceiling's source resistance and shifts that level by up to 6 mV at the
* fast corners, so the drift over the last 50 ns before the release is
* printed as well. A .meas cannot cross a level that another .meas
* computes. The pole comes from the step response 30 ns into the test
* current, against its value at 2445 ns.

.save v(xdut.ceiling) v(body) v(sup) v(vdd) v(supd) v(vddd)
.tran 0.1n 2700n 0 0.5n

.meas tran ceiling_v          avg v(xdut.ceiling)  from=2000n to=2050n
.meas tran ceiling_peak_v     max v(xdut.ceiling)  from=40n to=300n
.meas tran ceiling_90_v       find v(xdut.ceiling) at=90n
.meas tran ceiling_140_v      find v(xdut.ceiling) at=140n
.meas tran ceiling_190_v      find v(xdut.ceiling) at=190n
.meas tran ceiling_240_v      find v(xdut.ceiling) at=240n
.meas tran ceiling_290_v      find v(xdut.ceiling) at=290n
.meas tran ceiling_err50_mv   param='(ceiling_90_v-ceiling_v)*1000'
.meas tran ceiling_err100_mv  param='(ceiling_140_v-ceiling_v)*1000'
.meas tran ceiling_err150_mv  param='(ceiling_190_v-ceiling_v)*1000'
.meas tran ceiling_err200_mv  param='(ceiling_240_v-ceiling_v)*1000'
.meas tran ceiling_err250_mv  param='(ceiling_290_v-ceiling_v)*1000'
.meas tran ceiling_drift_mv   param='(ceiling_290_v-ceiling_240_v)*1000'

.meas tran body_max_v         max v(body)          from=0 to=2045n
.meas tran body_preset_v      find v(body)         at=299.5n
.meas tran body_302_v         find v(body)         at=302n
.meas tran body_step_mv       param='(body_302_v-body_preset_v)*1000'
.meas tran body_final_v       avg v(body)          from=2000n to=2045n
.meas tran body_shift_mv      param='(body_final_v-ceiling_v)*1000'

.meas tran body_2050_v        find v(body)         at=2050n
.meas tran body_2080_v        find v(body)         at=2080n
.meas tran body_2445_v        find v(body)         at=2445n
.meas tran source_kohm        param='(body_2445_v-body_2050_v)/100n/1000'
.meas tran pole_ns            param='30/ln((body_2445_v-body_2050_v)/(body_2445_v-body_2080_v))'

.meas tran idd_on_a           avg par('(v(supd)-v(vddd))/10')  from=2000n to=2045n
.meas tran idd_on_ua          param='idd_on_a*1e6'
.meas tran idd_off_a          avg par('(v(supd)-v(vddd))/10')  from=2600n to=2700n
.meas tran idd_off_ua         param='idd_off_a*1e6'
.meas tran ivdd_off_a         avg par('(v(sup)-v(vdd))/1')     from=2600n to=2700n
.meas tran ivdd_off_ua        param='ivdd_off_a*1e6'

.end
