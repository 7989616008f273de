hebvco phase-noise estimate inputs from .noise, AC and the settled carrier
* ==============================================================================
* noise.spice    Leeson phase-noise estimate inputs
* ==============================================================================
* ngspice has no periodic noise analysis, so pn_1mhz_dbc from this bench is a
* Leeson estimate and is printed as one. The deck holds two copies of the
* core at code 3 and mid VTUNE. The closed-loop copy is the core itself,
* started from noise with the body loop running, and gives the settled
* BODY, swing and frequency from a transient. It then has BODY forced 20 mV
* either side of its settled value, which gives K_body and the loop's
* conductance at BODY, and last, held at DC with ON high, it gives BODY's
* noise density from .noise. The open-loop copy, built of the leaves, gives
* the tank Q from AC and the pair's noise current density at the tank from
* .noise, with its BODY held at the value that the closed loop settled to.
* measure.leeson combines them.

.include circuit/vco_feed.spice
.include circuit/hebvco_core.spice

* KLU gives wrong .noise results, so the sparse solver is forced here.
.options sparse

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each copy has its own supply, so the open-loop copy's AC and noise see no
* coupling from the oscillating copy.

Vvdd        vdd_src     0           {vdd}
Rvdd        vdd_src     vdd         1
Vvdd2       vdd2_src    0           {vdd}
Rvdd2       vdd2_src    vdd2        1
Vvddd       vddd_src    0           {vddd}
Rvddd       vddd_src    vddd        10

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

Vvtune      vtune_src   0           {vdd/2}
Rvtune      vtune_src   vtune       1k
Cvtune      vtune       0           20p
Vvtune2     vtune2_src  0           {vdd/2}
Rvtune2     vtune2_src  vtune2      1k
Cvtune2     vtune2      0           20p

Vb2         b2_src      0           0
Rb2         b2_src      b2          100
Vb1         b1_src      0           {vddd}
Rb1         b1_src      b1          100
Vb0         b0_src      0           {vddd}
Rb0         b0_src      b0          100
Von2        on2_src     0           {vddd}
Ron2        on2_src     on2         100
Vpreset2    preset2_src 0           0
Rpreset2    preset2_src preset2     100

* The open-loop copy's BODY is set to the closed loop's settled value
* before the AC and noise runs, so this value is never used.
Vbody2      body2_src   0           0
Rbody2      body2_src   body2       1k

* The closed-loop copy's ON and PRESET rise together as the sequencer
* raises them, and the preset is released 300 ns later, as the sequencer
* releases it at REF edge 10. The detector's filter and the reference then
* settle together before the filter's bypass opens. Smooth edges avoid the
* "timestep too small" stops of PWL corners on long runs. HOLD_ON is set
* after the transient, so that the DC runs see ON high.
Vhold_on    hold_on     0           0
Bon         on_src      0           V = {vddd}*(0.5*(1 + tanh((time - 2n)/91p))*(1 - v(hold_on)) + v(hold_on))
Ron         on_src      on          100
Bpreset     preset_src  0           V = {vddd}*0.25*(1 + tanh((time - 2n)/91p))*(1 - tanh((time - 300n)/91p))
Rpreset     preset_src  preset      100

* ------------------------------------------------------------------------------
* Closed-loop copy
* ------------------------------------------------------------------------------
* The coil's noise is held for 1 ns, as in the tune bench, because only
* settled figures are taken here.

xcore       tankp tankn vtune b2 b1 b0 on preset outp outn vdd vddd 0   hebvco_core
xfeed       tankp tankn vdd                                             vco_feed  noise_step=1n
Coutp       outp        0           20f
Coutn       outn        0           20f

* Body forcing and probes
* A 1 mS transconductor (the 1m here and in the control section) pulls
* BODY to FORCE_TARGET once FORCE_ON is set, and the current it delivers is
* g (target - BODY). It is noiseless, as is RSAMPLER, which stands for the
* sampler's conduction at the settled swing in the DC runs (the tank nodes
* sit at VDD there, so the sampler is off). RSAMPLER returns to VSAMPLER,
* which is set so that BODY's DC level stays at its settled value, because
* returned to VSS it pulled BODY far enough down to turn the sampler on.
* IBODY is the input of BODY's .noise and a test current for the ceiling's
* own conductance.
Vforce_on       force_on        0   0
Vforce_target   force_target    0   0
Bforce      0           xcore.body  I = 1m*v(force_on)*(v(force_target) - v(xcore.body))
Vsampler    sampler_ref 0           0
Rsampler    xcore.body  sampler_ref 1e15  noisy=0
Ibody       0           xcore.body  dc 0 ac 0

* ------------------------------------------------------------------------------
* Open-loop copy
* ------------------------------------------------------------------------------
* Each pair instance keeps one device with its drain on the tank and its
* gate on VDD, and one with its gate on the tank and its drain on VDD. The
* tank therefore sees the pair's noise, output conductance and capacitance
* with no regeneration. Each instance has its own footer, so every device
* sits at the DC operating point of the closed pair. The 100 pF at each SRC
* stands for the virtual ground that SRC is for differential signals.

xpairp2     tankp2 vdd2 srcp2 body2 vdd2                    vco_pair
xpairn2     vdd2 tankn2 srcn2 body2 vdd2                    vco_pair
* The segment is off at code 3 and adds only its capacitance.
xsegment2   tankp2 tankn2 body2 on2 b2 vddd 0               vco_segment
xbiasp2     srcp2 vprep2 on2 preset2 vdd2 vddd 0            vco_bias
xbiasn2     srcn2 vpren2 on2 preset2 vdd2 vddd 0            vco_bias
Csrcp2      srcp2       0           100p
Csrcn2      srcn2       0           100p
xtank2      tankp2 tankn2 vtune2 b2 b1 b0 vdd2 vddd 0       vco_tank
xbuffer2    tankp2 tankn2 outp2 outn2 on2 vdd2 vddd 0       vco_buffer
Coutp2      outp2       0           20f
Coutn2      outn2       0           20f

* The coil's noise source runs in the transient too, so it is held for
* 1 ns here as well to add no breakpoints of its own.
xfeed2      tankp2 tankn2 vdd2                              vco_feed  noise_step=1n

Cwire_p2    tankp2      0           15f
Cwire_n2    tankn2      0           15f
Cdet_p2     tankp2      0           5f
Cdet_n2     tankn2      0           5f

* differential probe
Iprobe      tankn2      tankp2      dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
echo "temp_c $temp" > noise_temp.txt

* ------------------------------------------------------------------------------
* Settled body and carrier, then BODY forced
* ------------------------------------------------------------------------------
* The closed loop starts from the coil's seeded noise alone. After the
* preset's release BODY settles with a time constant of about 200 ns at
* typical and 450 ns at slow_hot, and the filter's bypass opens about
* 0.7 us after the release. BODY is its mean over 1160 to 1200 ns. The run
* then stops, BODY is forced 20 mV below that value until 1400 ns and 20 mV
* above it until 1600 ns, and each level is judged over its last 100 ns. The 20 ps maximum step is coarser than
* the sign-off benches' 9.9 ps. BODY moves slowly enough not to care, and
* the carrier's frequency then reads up to about 0.8 % low, which moves the
* estimate by under 0.1 dB and K_body by as much.

save v(tankp) v(tankn) v(xcore.body)
stop when time = 1200n
stop when time = 1400n
tran 20p 1600n 1100n 20p
meas tran body_settled_v avg v(xcore.body) from=1160n to=1200n
meas tran body_before_v avg v(xcore.body) from=1100n to=1140n
let force_low_target_v = body_settled_v - 0.02
let force_high_target_v = body_settled_v + 0.02
set force_low_target = $&force_low_target_v
set force_high_target = $&force_high_target_v
alter vforce_target dc = $&force_low_target_v
alter vforce_on dc = 1
resume
meas tran force_low_v avg v(xcore.body) from=1300n to=1400n
alter vforce_target dc = $&force_high_target_v
resume
meas tran force_high_v avg v(xcore.body) from=1500n to=1600n
set force_low = $&force_low_v
set force_high = $&force_high_v
set force_body = $&body_settled_v
let vdiff = v(tankp) - v(tankn)
wrdata noise_carrier.dat vdiff
echo "body_v $&body_settled_v" > noise_body.txt
echo "body_before_v $&body_before_v" >> noise_body.txt
echo "force_conductance_s 1e-3" >> noise_body.txt
echo "force_low_target_v $&force_low_target_v" >> noise_body.txt
echo "force_low_v $&force_low_v" >> noise_body.txt
echo "force_high_target_v $&force_high_target_v" >> noise_body.txt
echo "force_high_v $&force_high_v" >> noise_body.txt
alter vforce_on dc = 0

* The saves above would also strip the AC and noise plots, so they are
* dropped before those runs. An operating point taken after a transient
* keeps a voltage across the coupled coil halves, which put the tank nodes
* 0.23 V above VDD, so the circuit is reset first. The operating point
* shows the held value.
delete all
reset
alter vbody2 dc = $&body_settled_v
op
let body_held_v = v(body2)
echo "body_held_v $&body_held_v" >> noise_body.txt

* ------------------------------------------------------------------------------
* Tank impedance
* ------------------------------------------------------------------------------

ac lin 2801 1.8g 3.2g
let zre = real(v(tankp2) - v(tankn2))
let zim = imag(v(tankp2) - v(tankn2))
wrdata noise_tank.dat zre zim
meas ac f_open when zim = 0 cross = 1
let f_from = f_open - 2e6
let f_to = f_open + 2e6

* ------------------------------------------------------------------------------
* Noise at the tank
* ------------------------------------------------------------------------------
* Summary points make ngspice keep each device's contribution. The pair's
* devices are the active noise, picked out by measure.leeson, because the
* extraction names them by finger. Footer noise is common mode and is
* shunted by the SRC capacitors.

noise v(tankp2, tankn2) iprobe lin 5 $&f_from $&f_to 1
setplot noise1
wrdata noise_density.dat all

* ------------------------------------------------------------------------------
* Noise at BODY
* ------------------------------------------------------------------------------
* The closed-loop copy is held at DC with ON high and PRESET low. Its
* ceiling's own conductance comes from a 10 nA step into BODY. RSAMPLER
* then adds what the forced levels showed beyond it, so BODY sees the
* loop's low-frequency conductance at the settled swing, and VSAMPLER puts
* BODY's DC level back where it settled. The sampler's own noise, folded
* down from the carrier, is left out. Where the loop's conductance is not
* above the ceiling's own (the sampler off), RSAMPLER stays open.

alter iprobe acmag = 0
alter vhold_on dc = 1
op
let body_dc_v = v(xcore.body)
set body_dc = $&body_dc_v
alter ibody dc = 10n
op
let body_step_v = v(xcore.body)
alter ibody dc = 0
let body_dc_v = $body_dc
let ceiling_conductance_s = 10n/(body_step_v - body_dc_v)
let loop_conductance_s = 1m*(($force_high_target - $force_high) - ($force_low_target - $force_low))/($force_high - $force_low)
let sampler_conductance_s = loop_conductance_s - ceiling_conductance_s
echo "body_dc_v $&body_dc_v" >> noise_body.txt
echo "ceiling_conductance_s $&ceiling_conductance_s" >> noise_body.txt
echo "loop_conductance_s $&loop_conductance_s" >> noise_body.txt
if sampler_conductance_s > 0
  let sampler_ohm = 1/sampler_conductance_s
  let sampler_ref_v = $force_body - (body_dc_v - $force_body)*ceiling_conductance_s/sampler_conductance_s
  alter rsampler = $&sampler_ohm
  alter vsampler dc = $&sampler_ref_v
end
op
let body_noise_op_v = v(xcore.body)
echo "body_noise_op_v $&body_noise_op_v" >> noise_body.txt
alter ibody acmag = 1
noise v(xcore.body) ibody dec 10 10k 10meg 1
* the spectrum is the plot before the integrated noise, whatever its number
setplot previous
wrdata noise_body_density.dat onoise_spectrum inoise_spectrum
.endc

.end
