hebvco tuning range over the 16 band settings
* ==============================================================================
* tune.spice    Band codes and VTUNE ends in one transient
* ==============================================================================
* One noise start at code 3 and mid VTUNE, then the 16 settings (codes 0 to 7
* at VTUNE 0.1 V and VDD - 0.1 V) stepped every 300 ns from 0.9 us in falling
* frequency order, so each step moves the carrier by about one LSB:
* 0H 1H 0L 2H 1L 3H 2L 4H 3L 5H 4L 6H 5L 7H 6L 7L.
*
* The band bits change 0.5 ns after VTUNE, and every PWL source carries a
* point at the end of the run. With coinciding corners and VTUNE's last
* corner at 5.1 us, the run stopped there with "timestep too small" at every
* corner.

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
* Setting schedule
* ------------------------------------------------------------------------------

Vvtune      vtune_src   0           pwl(0 {vdd/2} 900n {vdd/2} 900.2n {vdd-0.1}
+ 1500n {vdd-0.1} 1500.2n 0.1 1800n 0.1 1800.2n {vdd-0.1} 2100n {vdd-0.1} 2100.2n 0.1
+ 2400n 0.1 2400.2n {vdd-0.1} 2700n {vdd-0.1} 2700.2n 0.1 3000n 0.1 3000.2n {vdd-0.1}
+ 3300n {vdd-0.1} 3300.2n 0.1 3600n 0.1 3600.2n {vdd-0.1} 3900n {vdd-0.1} 3900.2n 0.1
+ 4200n 0.1 4200.2n {vdd-0.1} 4500n {vdd-0.1} 4500.2n 0.1 4800n 0.1 4800.2n {vdd-0.1}
+ 5100n {vdd-0.1} 5100.2n 0.1 5700n 0.1)
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p

Vb2         b2_src      0           pwl(0 0 3000.5n 0 3000.7n {vddd} 3300.5n {vddd} 3300.7n 0
+ 3600.5n 0 3600.7n {vddd} 5700n {vddd})
Rb2         b2_src      b2          100
Vb1         b1_src      0           pwl(0 {vddd} 900.5n {vddd} 900.7n 0 1800.5n 0 1800.7n {vddd}
+ 2100.5n {vddd} 2100.7n 0 2400.5n 0 2400.7n {vddd} 3000.5n {vddd} 3000.7n 0 3300.5n 0 3300.7n {vddd}
+ 3600.5n {vddd} 3600.7n 0 4200.5n 0 4200.7n {vddd} 4500.5n {vddd} 4500.7n 0 4800.5n 0 4800.7n {vddd} 5700n {vddd})
Rb1         b1_src      b1          100
Vb0         b0_src      0           pwl(0 {vddd} 900.5n {vddd} 900.7n 0 1200.5n 0 1200.7n {vddd}
+ 1500.5n {vddd} 1500.7n 0 2100.5n 0 2100.7n {vddd} 2700.5n {vddd} 2700.7n 0 3300.5n 0 3300.7n {vddd}
+ 3900.5n {vddd} 3900.7n 0 4500.5n 0 4500.7n {vddd} 5100.5n {vddd} 5100.7n 0 5400.5n 0 5400.7n {vddd} 5700n {vddd})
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

* The coil's noise is held for 1 ns rather than 50 ps. This bench judges
* settled figures only, and the oscillator still starts from the noise alone
* (its density at the carrier is 18 dB lower). Each new noise value is a
* breakpoint, and the shorter hold made the run 1.4 times longer.
xdut        vdd vddd 0 vtune b2 b1 b0 en ref outp outn ready    hebvco  coil_noise_step=1n
Coutp       outp        0           20f
Coutn       outn        0           20f
xready_load ready 0 0 vddd vddd ready_in                        sky130_fd_sc_hd__buf_1

.save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.body) v(b2) v(b1) v(b0) v(vtune)

.control
set wr_singlescale
set wr_vecnames
tran 5p 5.7u 0 9.9p

* waveform for the post script
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let tankp = v(xdut.tankp)
let tankn = v(xdut.tankn)
let body = v(xdut.xcore.body)
let b2 = v(b2)
let b1 = v(b1)
let b0 = v(b0)
let vtune = v(vtune)
wrdata tune.dat vdiff tankp tankn body b2 b1 b0 vtune
.endc

.end
