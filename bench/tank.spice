hebvco tank resonance and loss over the 16 band settings
* ==============================================================================
* tank.spice    Tank resonance, Rp and band coverage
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
Von         on_src      0           {vddd}
Ron         on_src      on          100

* ------------------------------------------------------------------------------
* Tank, coil and buffer
* ------------------------------------------------------------------------------

xtank       tankp tankn vtune b2 b1 b0 vdd vddd 0       vco_tank
xbuffer     tankp tankn outp outn on vdd vddd 0         vco_buffer
Coutp       outp        0           20f
Coutn       outn        0           20f

Rroute_p    tankp       coilp       0.25
Rroute_n    tankn       coiln       0.25
xcoil       coilp coiln vdd                             vco_coil

* ------------------------------------------------------------------------------
* Pair, detector and wiring estimate
* ------------------------------------------------------------------------------
* Fixed capacitors stand for the blocks that are not simulated here, with
* the budgets of bench/tank_band.spice: 515 fF a side for the long pair and
* its segment, 12 fF across the tank, 5 fF for the detector and 15 fF of
* core wiring.

Cpair_p     tankp       0           515f
Cpair_n     tankn       0           515f
Cpair_pn    tankp       tankn       12f
Cdet_p      tankp       0           5f
Cdet_n      tankn       0           5f
Cwire_p     tankp       0           15f
Cwire_n     tankn       0           15f

* ------------------------------------------------------------------------------
* Differential probe
* ------------------------------------------------------------------------------

Iprobe      tankn       tankp       dc 0 ac 1

* ------------------------------------------------------------------------------
* Carrier drive
* ------------------------------------------------------------------------------
* A sine current across the tank stands for the pair in the transient that
* loads the buffer. It is set to the resonance of code 3 at mid VTUNE, with
* an amplitude from its Rp for a 2 V p-p differential swing.

Idrive      tankn       tankp       dc 0 sin(0 1.4m 2.44g)

.control
set noaskquit
let vdd_v = @vvdd[dc]
let vddd_v = @vvddd[dc]
let vtune_hi = vdd_v - 0.1
let f_lo = vector(8)
let f_hi = vector(8)
let rp_lo = vector(8)
let rp_hi = vector(8)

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
      let rp_lo[$code] = rpres
    else
      let f_hi[$code] = fghz
      let rp_hi[$code] = rpres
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

* ------------------------------------------------------------------------------
* Buffer under a carrier
* ------------------------------------------------------------------------------

alter vb2 dc = 0
alter vb1 dc = vddd_v
alter vb0 dc = vddd_v
alter vvtune dc = vdd_v / 2
ac lin 1401 1.8g 3.2g
let zdiff = v(tankp) - v(tankn)
let zim = imag(zdiff)
let zre = real(zdiff)
meas ac fdrive when zim = 0 cross = 1
meas ac rpdrive find zre at = fdrive
let idrive = 1 / rpdrive
alter @idrive[sin] = [ 0 $&idrive $&fdrive ]
tran 2p 14n 10n
let vtank = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
meas tran tank_max max vtank
meas tran tank_min min vtank
meas tran out_max max vout
meas tran out_min min vout
meas tran ivdd avg i(vvdd)
let tank_vpp = tank_max - tank_min
let buffer_vpp = out_max - out_min
let buffer_ma = -1000 * ivdd
echo "tank_vpp = $&tank_vpp"
echo "buffer_out_vpp = $&buffer_vpp"
echo "buffer_ma = $&buffer_ma"
.endc

.end
