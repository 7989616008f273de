junction: pair body current at 0.40 V with a 2.8 V p-p tank
* ==============================================================================
* junction.spice    Pair body junction current at full swing
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and footer
* ------------------------------------------------------------------------------
* The footer is the real vco_bias with ON high, so SRC settles where it
* does in the oscillator at this current.

vsup     sup     0      {vdd}
rvdd     sup     vdd    1
vsupd    supd    0      {vddd}
rvddd    supd    vddd   10

von      onsrc   0      {vddd}
vpreset  presrc  0      0
ron      onsrc   on     100
rpreset  presrc  preset 100

xbias    src vpre on preset vdd vddd 0       vco_bias
cwire_src  src   0      8f
cwire_vpre vpre  0      4f

* ------------------------------------------------------------------------------
* Body held at 0.40 V
* ------------------------------------------------------------------------------

vbody    body    0      0.40
cwire_body body  0      6f

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* 1.4 V peak on each side in antiphase, 2.8 V p-p differential around VDD,
* through 5 ohm each.

.param ftank = 2.44g
vtankp   tpsrc   0      sin({vdd} 0.7 {ftank})
vtankn   tnsrc   0      sin({vdd} -0.7 {ftank})
rtankp   tpsrc   tankp  5
rtankn   tnsrc   tankn  5

xpair    tankp tankn src body vdd            vco_pair

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The mean is taken over 40 whole periods so the junction's charging
* current cancels. What is left of it is numerical and moves with the time
* step by up to about 0.08 uA, far below the limit but larger than the DC
* junction current itself.

.save i(vbody) v(src)
.tran 2p 20.5n 0 2p

.meas tran ibody_a   avg i(vbody)  from={10/ftank} to={50/ftank}
.meas tran body_ua   param='-ibody_a*1e6'
.meas tran src_v     avg v(src)    from={10/ftank} to={50/ftank}

.end
