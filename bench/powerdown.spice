hebvco power-down current
* ==============================================================================
* powerdown.spice    Supply current with EN low, REF running
* ==============================================================================
* The sequencer is the synthesised netlist of kit cells on VDDD, so the
* current of its REF gate and flops is in the figure. The idle current is
* taken from a transient, because a failed operating point would be replaced
* silently by a transient one. The coil's noise is held for 1 ns, because
* nothing starts here and its breakpoints would only cost time.

.include circuit/hebvco.spice
.include build/rtl/hebvco_sequencer_gates.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

* ------------------------------------------------------------------------------
* Static inputs, code 3, mid VTUNE
* ------------------------------------------------------------------------------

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
* Reference running, enable low
* ------------------------------------------------------------------------------

* REF and EN are smooth (tanh) edges with 200 ps from 10 % to 90 %, because
* the corners of PULSE and PWL sources stopped long runs with "timestep too
* small" on a REF edge. REF rises through mid-level at 5.1 ns + k 31.25 ns.
Bref        ref_src     0           V = {vddd}*0.5*(1 + tanh(55*sin(2*pi*32e6*(time - 5.1n))))
Rref        ref_src     ref         100
Ven         en_src      0           0
Ren         en_src      en          100

* ------------------------------------------------------------------------------
* Macro and its loads
* ------------------------------------------------------------------------------

xdut        vdd vddd 0 vtune b2 b1 b0 en ref outp outn ready    hebvco  coil_noise_step=1n
Coutp       outp        0           20f
Coutn       outn        0           20f
xready_load ready 0 0 vddd vddd ready_in                        sky130_fd_sc_hd__buf_1

.save i(vvdd) i(vvddd)

.control
tran 10p 630n 0 97p

* mean over ten REF periods, after ten for settling
meas tran idd_vdd avg i(vvdd) from=312.5n to=625n
meas tran idd_vddd avg i(vvddd) from=312.5n to=625n
let idd_ua = -(idd_vdd + idd_vddd)*1e6
print idd_ua
.endc

.end
