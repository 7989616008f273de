hebvco footer on-resistance and preset divider ratio
* ==============================================================================
* bias_footer.spice    Footer on-resistance and preset ratio
* ==============================================================================
* Two copies of the cell: xrun with ON high, PRESET low and 2 mA into SRC,
* and xpre with PRESET high and SRC open.

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10
Von         on_src      0           {vddd}
Ron         on_src      on          100
Vlow        low_src     0           0
Rlow        low_src     low         100
Vhigh       high_src    0           {vddd}
Rhigh       high_src    high        100

* ------------------------------------------------------------------------------
* Footer at the pair's current
* ------------------------------------------------------------------------------

Isrc        0           src         2m
xrun        src vpre_run on low vdd vddd 0          vco_bias

* ------------------------------------------------------------------------------
* Divider with the preset on
* ------------------------------------------------------------------------------

xpre        src_pre vpre on high vdd vddd 0         vco_bias

.control
set noaskquit
op
let ron_ohm = v(src) / 2m
let preset_ratio = v(vpre) / v(vdd)
echo "ron_ohm = $&ron_ohm"
echo "preset_ratio = $&preset_ratio"
.endc

.end
