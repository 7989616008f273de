hebvco segment current with B2 high and low
* ==============================================================================
* segment_switch.spice    Segment current in both B2 states
* ==============================================================================
* Two copies of the cell with their tank nodes held at VDD and BODY at
* 0.2 V: xhigh with B2 high, whose footer conducts, and xlow with B2 low,
* whose SEGSRC floats.

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10
Von         on_src      0           {vddd}
Ron         on_src      on          100
Vb2low      b2l_src     0           0
Rb2low      b2l_src     b2l         100
Vb2high     b2h_src     0           {vddd}
Rb2high     b2h_src     b2h         100
Vbody       body_src    0           0.2
Rbody       body_src    body        1k

* ammeters from VDD into the tank nodes of each copy
Vtankph     vdd         tankph      0
Vtanknh     vdd         tanknh      0
Vtankpl     vdd         tankpl      0
Vtanknl     vdd         tanknl      0

* ------------------------------------------------------------------------------
* Segments
* ------------------------------------------------------------------------------

xhigh       tankph tanknh body on b2h vddd 0        vco_segment
xlow        tankpl tanknl body on b2l vddd 0        vco_segment

* The logic settles in a few ns; the currents are read after 20 ns.
.control
set noaskquit
tran 20p 20n
meas tran ihigh find i(vtankph) at=19n
meas tran ihighn find i(vtanknh) at=19n
meas tran ilow find i(vtankpl) at=19n
meas tran ilown find i(vtanknl) at=19n
let on_ma = 1000 * (ihigh + ihighn)
let isolation_db = 20 * log10((ihigh + ihighn) / abs(ilow + ilown))
echo "on_ma = $&on_ma"
echo "isolation_db = $&isolation_db"
.endc

.end
