hebvco core: pair current at the DC operating point
* ==============================================================================
* core_bias.spice    Pair current of the core at its operating point
* ==============================================================================
* The coil's centre tap is fed through an ammeter, so with B2 low its
* current is that of the pair through the footer. The coil is a short at DC
* apart from its two 3.19 ohm halves.

.include circuit/vco_coil.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsup     sup     0      {vdd}
rvdd     sup     vdd    1
vsupd    supd    0      {vddd}
rvddd    supd    vddd   10

vvtune   vtsrc   0      {vdd/2}
rvtune   vtsrc   vtune  1k
cvtune   vtune   0      20p

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------

von      onsrc   0      {vddd}
vlow     lowsrc  0      0
ron      onsrc   on     100
rpreset  lowsrc  preset 100
rb2      lowsrc  b2     100
rb1      lowsrc  b1     100
rb0      lowsrc  b0     100

* ------------------------------------------------------------------------------
* Core and coil
* ------------------------------------------------------------------------------

xcore    tankp tankn vtune b2 b1 b0 on preset outp outn vdd vddd 0   hebvco_core
cload_p  outp    0      20f
cload_n  outn    0      20f

vtap     vdd     tap    0
xcoil    tankp tankn tap                                           vco_coil

.control
set noaskquit
op
let pair_ma = 1000 * i(vtap)
let src_v = v(xcore.src)
let body_v = v(xcore.body)
echo "pair_ma = $&pair_ma"
echo "src_v = $&src_v"
echo "body_v = $&body_v"
.endc

.end
