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
* and 10, and ON falls at 900 ns for the power-down figures.

von      onsrc   0      pwl(0 0 40n 0 40.2n {vddd} 900n {vddd} 900.2n 0)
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

* A 100 nA test current into BODY from 450 to 850 ns gives the ceiling's
* source resistance and the pole that it makes with the hold capacitor.
itest    0       body   pwl(0 0 450n 0 451n 100n 850n 100n 851n 0)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The ceiling is taken as its mean over 250 to 290 ns, before the release,
* and its start-up as its distance from that level 50, 100 and 150 ns after
* ON. A .meas cannot cross a level that another .meas computes. The pole
* comes from the step response 30 ns into the test current, against its
* value at 845 ns.

.save v(xdut.ceiling) v(body) v(sup) v(vdd) v(supd) v(vddd)
.tran 0.1n 1100n 0 0.5n

.meas tran ceiling_v          avg v(xdut.ceiling)  from=250n to=290n
.meas tran ceiling_90_v       find v(xdut.ceiling) at=90n
.meas tran ceiling_140_v      find v(xdut.ceiling) at=140n
.meas tran ceiling_190_v      find v(xdut.ceiling) at=190n
.meas tran ceiling_err50_mv   param='(ceiling_90_v-ceiling_v)*1000'
.meas tran ceiling_err100_mv  param='(ceiling_140_v-ceiling_v)*1000'
.meas tran ceiling_err150_mv  param='(ceiling_190_v-ceiling_v)*1000'

.meas tran body_max_v         max v(body)          from=0 to=445n
.meas tran body_preset_v      find v(body)         at=299.5n
.meas tran body_302_v         find v(body)         at=302n
.meas tran body_step_mv       param='(body_302_v-body_preset_v)*1000'
.meas tran body_final_v       avg v(body)          from=400n to=445n
.meas tran body_shift_mv      param='(body_final_v-ceiling_v)*1000'

.meas tran body_450_v         find v(body)         at=450n
.meas tran body_480_v         find v(body)         at=480n
.meas tran body_845_v         find v(body)         at=845n
.meas tran source_kohm        param='(body_845_v-body_450_v)/100n/1000'
.meas tran pole_ns            param='30/ln((body_845_v-body_450_v)/(body_845_v-body_480_v))'

.meas tran idd_on_a           avg par('(v(supd)-v(vddd))/10')  from=400n to=445n
.meas tran idd_on_ua          param='idd_on_a*1e6'
.meas tran idd_off_a          avg par('(v(supd)-v(vddd))/10')  from=1000n to=1100n
.meas tran idd_off_ua         param='idd_off_a*1e6'
.meas tran ivdd_off_a         avg par('(v(sup)-v(vdd))/1')     from=1000n to=1100n
.meas tran ivdd_off_ua        param='ivdd_off_a*1e6'

.end
