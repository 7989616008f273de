hebvco buffer output swing under a 2 V p-p differential carrier
* ==============================================================================
* buffer_drive.spice    Carrier buffer output swing and current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10
Von         on_src      0           {vddd}
Ron         on_src      on          100

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------
* Each tank node swings 0.5 V about VDD in antiphase, 2 V p-p differential,
* through the 50 ohm that stands for the tank at resonance seen from one gate.

Vcarp       carp        vdd         dc 0 sin(0 0.5 2.44g)
Vcarn       vdd         carn        dc 0 sin(0 0.5 2.44g)
Rcarp       carp        tankp       50
Rcarn       carn        tankn       50

* ------------------------------------------------------------------------------
* Buffer and divider load
* ------------------------------------------------------------------------------

xbuffer     tankp tankn outp outn on vdd vddd 0         vco_buffer
Coutp       outp        0           20f
Coutn       outn        0           20f

.control
set noaskquit
tran 2p 12n 8n
let vout = v(outp) - v(outn)
meas tran out_max max vout
meas tran out_min min vout
meas tran ivdd avg i(vvdd)
let out_vpp = out_max - out_min
let buffer_ma = -1000 * ivdd
echo "out_vpp = $&out_vpp"
echo "buffer_ma = $&buffer_ma"
.endc

.end
