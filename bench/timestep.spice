timestep: frequency error of the transient time step on the tank
* ==============================================================================
* timestep.spice    Time-step frequency error on the tank
* ==============================================================================
* The tank at code 3 and mid VTUNE rings after a short current pulse. Its
* frequency in a transient with the tune bench's 9.9 ps maximum step, and
* with a 1 ps step, is set against the AC resonance of the same netlist.
* Trapezoidal integration lowers an LC's frequency by about (w h)^2 / 12.
* Ten periods from 2 ns are timed, because with Q 12 the ringing sinks into
* the coil's noise after about 8 ns. step_error_ppm is the 9.9 ps run against
* the 1 ps run, and fine_error_ppm the 1 ps run against the AC resonance.

.include circuit/vco_coil.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

Vvtune      vtune_src   0           {vdd/2}
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p

Vb2         b2_src      0           0
Rb2         b2_src      b2          100
Vb1         b1_src      0           {vddd}
Rb1         b1_src      b1          100
Vb0         b0_src      0           {vddd}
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
* the budget of the longer pair and its segment. It is set where the drawn
* tank's extracted band has equal margins at the slow top and the fast
* bottom (66 MHz each). It is 76 fF below the 591 fF a side that the fixed
* MIM gave up in going from 24.2 to 17.5 um, which is what the tank's own
* extracted wiring and plates take. The pair's coupling across the tank is 12 fF, the buffer's
* gates 25 fF a side, the detector 5 fF and the core wiring 15 fF.

.param cpair = 515f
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
* Probe and kick
* ------------------------------------------------------------------------------

Iprobe      tankn       tankp       dc 0 ac 1
Ikick       tankn       tankp       dc 0 pulse(0 2m 1n 20p 20p 60p)

.control
set noaskquit
ac lin 2801 1.8g 3.2g
let zim = imag(v(tankp) - v(tankn))
meas ac f_ac when zim = 0 cross = 1
let f_ac_mhz = f_ac / 1e6
set f_ac_text = "$&f_ac_mhz"

tran 5p 16n 0 9.9p
let vd = v(tankp) - v(tankn)
meas tran t_first when vd = 0 rise = 1 td = 2n
meas tran t_last  when vd = 0 rise = 11 td = 2n
let f_step_mhz = 10 / (t_last - t_first) / 1e6
set f_step_text = "$&f_step_mhz"

tran 1p 16n 0 1p
let vd = v(tankp) - v(tankn)
meas tran t_first_fine when vd = 0 rise = 1 td = 2n
meas tran t_last_fine  when vd = 0 rise = 11 td = 2n
let f_fine_mhz = 10 / (t_last_fine - t_first_fine) / 1e6

* the AC and the first transient are other plots, so their figures come
* back as text
let f_ac_mhz = $f_ac_text
let f_step_mhz = $f_step_text
let step_error_ppm = 1e6 * (f_step_mhz - f_fine_mhz) / f_fine_mhz
let fine_error_ppm = 1e6 * (f_fine_mhz - f_ac_mhz) / f_ac_mhz
echo "f_ac_mhz = $&f_ac_mhz"
echo "f_step_mhz = $&f_step_mhz"
echo "f_fine_mhz = $&f_fine_mhz"
echo "step_error_ppm = $&step_error_ppm"
echo "fine_error_ppm = $&fine_error_ppm"
.endc

.end
