hebvco tank band coverage from the AC resonance of the tank alone
* ==============================================================================
* tank_band.spice    Band coverage of the drawn tank
* ==============================================================================

.include circuit/vco_coil.spice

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

* ------------------------------------------------------------------------------
* Tank and coil
* ------------------------------------------------------------------------------

xtank       tankp tankn vtune b2 b1 b0 vdd vddd 0       vco_tank

Rroute_p    tankp       coilp       0.25
Rroute_n    tankn       coiln       0.25
xcoil       coilp coiln vdd                             vco_coil

* ------------------------------------------------------------------------------
* Rest of the core
* ------------------------------------------------------------------------------
* Fixed capacitors stand for the cells that are not simulated here. cpair is
* the budget of the pair and its segment. A fixed budget follows neither the
* transistor corner nor the swing, so this band moves over the five corners
* two to five times as far as the tune bench's, and at the crossings of
* passives against transistors it moves the wrong way. The band at those
* crossings is judged on the oscillating core (band_ends bench). The
* pair's coupling across the tank is 12 fF, the buffer's gates 25 fF a
* side, the detector 5 fF and the core wiring 15 fF.

.param cpair = 595f
Cpair_p     tankp       0           {cpair}
Cpair_n     tankn       0           {cpair}
Cpair_pn    tankp       tankn       12f
Cbuf_p      tankp       0           25f
Cbuf_n      tankn       0           25f
Cdet_p      tankp       0           5f
Cdet_n      tankn       0           5f
Cwire_p     tankp       0           15f
Cwire_n     tankn       0           15f

* ------------------------------------------------------------------------------
* Differential probe
* ------------------------------------------------------------------------------

Iprobe      tankn       tankp       dc 0 ac 1

.control
set noaskquit
let vdd_v = @vvdd[dc]
let vddd_v = @vvddd[dc]
let vtune_hi = vdd_v - 0.1
let f_lo = vector(8)
let f_hi = vector(8)

* ------------------------------------------------------------------------------
* Resonance at each setting
* ------------------------------------------------------------------------------
* Resonance is taken where the differential impedance turns real, and Rp is
* its real part there.

foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  alter vb2 dc = bit2 * vddd_v
  alter vb1 dc = bit1 * vddd_v
  alter vb0 dc = bit0 * vddd_v
  foreach end 0 1
    if $end = 0
      set tag = lo
      alter vvtune dc = 0.1
    else
      set tag = hi
      alter vvtune dc = vtune_hi
    end
    ac lin 1401 1.8g 3.2g
    let zdiff = v(tankp) - v(tankn)
    let zim = imag(zdiff)
    let zre = real(zdiff)
    meas ac fres when zim = 0 cross = 1
    meas ac rpres find zre at = fres
    let fghz = fres / 1e9
    echo "f_c{$code}_{$tag}_ghz = $&fghz"
    echo "rp_c{$code}_{$tag}_ohm = $&rpres"
    if $end = 0
      let f_lo[$code] = fghz
    else
      let f_hi[$code] = fghz
    end
    destroy
  end
end

* ------------------------------------------------------------------------------
* Coverage and overlap
* ------------------------------------------------------------------------------
* 2.38 to 2.50 GHz is sampled every 0.5 MHz and a sample counts as reached
* when it lies between the two VTUNE ends of some code.

let uncovered = 0
let fprobe = 2.38
while fprobe < 2.5002
  let hit = 0
  let k = 0
  while k < 8
    if fprobe ge min(f_lo[k], f_hi[k])
      if fprobe le max(f_lo[k], f_hi[k])
        let hit = 1
      end
    end
    let k = k + 1
  end
  if hit = 0
    let uncovered = uncovered + 0.5
  end
  let fprobe = fprobe + 0.0005
end
echo "uncovered_mhz = $&uncovered"

let overlap_min = 1000
let k = 0
while k < 7
  let span_a = f_hi[k] - f_lo[k]
  let span_b = f_hi[k + 1] - f_lo[k + 1]
  let shared = 100 * (f_hi[k + 1] - f_lo[k]) / min(span_a, span_b)
  if shared lt overlap_min
    let overlap_min = shared
  end
  let k = k + 1
end
echo "overlap_pct = $&overlap_min"
.endc

.end
