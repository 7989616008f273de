hebvco model fit: tank resonance and Rp at every code and five VTUNE points
* ==============================================================================
* model_tank.spice    Tank and coil resonance for the model fit
* ==============================================================================
* The drawn tank with the coil and its feed, nothing else of the core, so it
* resonates up to about 4 GHz. The core's own capacitance is fitted from
* the core run.

.include circuit/vco_feed.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

Vvtune      vtune_src   0           0.1
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p

Vb2         b2_src      0           0
Rb2         b2_src      b2          100
Vb1         b1_src      0           0
Rb1         b1_src      b1          100
Vb0         b0_src      0           0
Rb0         b0_src      b0          100

xtank       tankp tankn vtune b2 b1 b0 vdd vddd 0       vco_tank
xfeed       tankp tankn vdd                             vco_feed

Iprobe      tankn       tankp       dc 0 ac 1

.control
set noaskquit
let vdd_v = @vvdd[dc]
let vddd_v = @vvddd[dc]

* ------------------------------------------------------------------------------
* Resonance at each setting
* ------------------------------------------------------------------------------
* VTUNE runs from 0.1 V to VDD - 0.1 V in four equal steps. Resonance is
* taken where the differential impedance turns real, and Rp is its real part
* there.

foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  alter vb2 dc = bit2 * vddd_v
  alter vb1 dc = bit1 * vddd_v
  alter vb0 dc = bit0 * vddd_v
  foreach point 0 1 2 3 4
    let vtune_v = 0.1 + $point * (vdd_v - 0.2) / 4
    alter vvtune dc = vtune_v
    ac lin 2701 1.8g 4.5g
    let zdiff = v(tankp) - v(tankn)
    let zim = imag(zdiff)
    let zre = real(zdiff)
    meas ac fres when zim = 0 cross = 1
    meas ac rpres find zre at = fres
    echo "vtune_c{$code}_p{$point}_v = $&vtune_v"
    echo "f_c{$code}_p{$point}_hz = $&fres"
    echo "rp_c{$code}_p{$point}_ohm = $&rpres"
    destroy
  end
end
.endc

.end
