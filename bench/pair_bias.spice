hebvco pair drain current at a fixed bias
* ==============================================================================
* pair_bias.spice    Drain current of one pair device at a fixed bias
* ==============================================================================
* Both tank nodes sit at VDD, so each device has VGS = VDS = VDD - VSRC.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vsrc        src_src     0           0.1
Rsrc        src_src     src         1
Vbody       body_src    0           0.2
Rbody       body_src    body        1k

* ammeters from VDD into each tank node
Vtankp      vdd         tankp       0
Vtankn      vdd         tankn       0

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------

xpair       tankp tankn src body vdd                vco_pair

.control
set noaskquit
op
let drain_ma = 1000 * i(vtankp)
let other_ma = 1000 * i(vtankn)
let src_v = v(src)
echo "drain_ma = $&drain_ma"
echo "other_ma = $&other_ma"
echo "src_v = $&src_v"
.endc

.end
