hebvco detector ceiling level at zero swing
* ==============================================================================
* detector_ceiling.spice    Settled BODY ceiling of the detector alone
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and preset level
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10
Vvpre       vpre_src    0           {0.4*vdd}
Rvpre       vpre_src    vpre        20k

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* ON and PRESET rise at 20 ns, and PRESET falls at 300 ns as at REF edge 10.

Von         on_src      0           pwl(0 0 20n 0 20.2n {vddd})
Vpreset     preset_src  0           pwl(0 0 20n 0 20.2n {vddd} 300n {vddd} 300.2n 0)
Ron         on_src      on          100
Rpreset     preset_src  preset      100

* ------------------------------------------------------------------------------
* Detector with both tank nodes at VDD
* ------------------------------------------------------------------------------

Rtankp      vdd         tankp       1
Rtankn      vdd         tankn       1
xdut        tankp tankn body vpre preset on vdd vddd 0      vco_detector

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The hold pole is 100 to 200 ns, so BODY is settled after 1.2 us.

.save v(body)
.tran 0.5n 1300n 0 2n

.meas tran body_v       avg v(body)     from=1200n to=1300n
.meas tran body_1250_v  find v(body)    at=1250n
.meas tran body_1300_v  find v(body)    at=1299n
.meas tran drift_mv     param='(body_1300_v-body_1250_v)*1000'

.end
