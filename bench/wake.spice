hebvco wake-up from power-down
* ==============================================================================
* wake.spice    Whole-macro wake-up transient from EN
* ==============================================================================
* EN crosses mid-level at 50.1 ns while REF is high, the phase in which a plain
* AND clock gate would count one edge early. Settled figures are taken 2.0 to 2.2 us
* after EN, so the run ends at 2.26 us.

.include circuit/hebvco.spice
.include circuit/hebvco_sequencer_cosim.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

* ------------------------------------------------------------------------------
* Band setting
* ------------------------------------------------------------------------------
* Code 3 at mid VTUNE by default. The weakest setting (code 7 at VTUNE
* 0.1 V) is run by overriding these.

.param bit2    = 0
.param bit1    = 1
.param bit0    = 1
.param vtune_v = {vdd/2}

Vvtune      vtune_src   0           {vtune_v}
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p

Vb2         b2_src      0           {bit2*vddd}
Rb2         b2_src      b2          100
Vb1         b1_src      0           {bit1*vddd}
Rb1         b1_src      b1          100
Vb0         b0_src      0           {bit0*vddd}
Rb0         b0_src      b0          100

* ------------------------------------------------------------------------------
* Reference and enable
* ------------------------------------------------------------------------------

* REF and EN are smooth (tanh) edges with 200 ps from 10 % to 90 %, because
* the corners of PULSE and PWL sources stopped long runs with "timestep too
* small" on a REF edge. REF rises through mid-level at 5.1 ns + k 31.25 ns.
Bref        ref_src     0           V = {vddd}*0.5*(1 + tanh(55*sin(2*pi*32e6*(time - 5.1n))))
Rref        ref_src     ref         100
Ben         en_src      0           V = {vddd}*0.5*(1 + tanh((time - 50.1n)/91p))
Ren         en_src      en          100

* ------------------------------------------------------------------------------
* Macro and its loads
* ------------------------------------------------------------------------------

* The coil's noise is held for 1 ns rather than 50 ps. Each new noise value
* is a breakpoint, and the 50 ps hold made the run 1.6 times longer. The
* oscillator still starts from the noise alone, whose density at the
* carrier is then 18 dB lower, so the start comes later by ln(8) growth time
* constants, about 4 ns at slow, which errs on the late side.
xdut        vdd vddd 0 vtune b2 b1 b0 en ref outp outn ready    hebvco  coil_noise_step=1n
Coutp       outp        0           20f
Coutn       outn        0           20f
xready_load ready 0 0 vddd vddd ready_in                        sky130_fd_sc_hd__buf_1

.save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.body) v(en) v(ready)
.save v(xdut.on) v(xdut.preset)
.save v(vdd_src) v(vddd_src) i(vvdd) i(vvddd)

.control
set wr_singlescale
set wr_vecnames
tran 5p 2.26u 0 9.9p

* waveform for the post script, with the body loop's signals for the plots
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let en = v(en)
let ready = v(ready)
let body = v(xdut.xcore.body)
let on = v(xdut.on)
let preset = v(xdut.preset)
wrdata wake.dat vdiff en ready body on preset

* peaks over EN to 2.2 us, start-up included
meas tran peak_tankp max v(xdut.tankp) from=0 to=2.25u
meas tran peak_tankn max v(xdut.tankn) from=0 to=2.25u
let drain_peak_v = peak_tankp
if peak_tankn > peak_tankp
    let drain_peak_v = peak_tankn
end
print drain_peak_v
meas tran body_max_v max v(xdut.xcore.body) from=0 to=2.25u

* settled supply power
let supply_w = -v(vdd_src)*i(vvdd) - v(vddd_src)*i(vvddd)
meas tran supply_avg_w avg supply_w from=2.05u to=2.25u
let power_mw = supply_avg_w*1e3
print power_mw
.endc

.end
