junction: body current of every device on BODY at 0.40 V with a 2.8 V p-p tank
* ==============================================================================
* junction.spice    Body junction current at full swing
* ==============================================================================
* Two copies of the island's devices (pair and segment with their footers),
* one with B2 low and one with B2 high, so the segment is judged with its
* source floating and with it driven. Each copy has its own body source,
* tank drive and supplies, and prints its own body_ua.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsup     sup     0      {vdd}
rvdd     sup     vdd    1
vsupd    supd    0      {vddd}
rvddd    supd    vddd   10

von      onsrc   0      {vddd}
vpreset  presrc  0      0
vb2low   b2lsrc  0      0
vb2high  b2hsrc  0      {vddd}
ron      onsrc   on     100
rpreset  presrc  preset 100
rb2low   b2lsrc  b2l    100
rb2high  b2hsrc  b2h    100

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* 1.4 V peak on each side in antiphase, 2.8 V p-p differential around VDD,
* through 5 ohm each.

.param ftank = 2.44g
vtankp   tpsrc   0      sin({vdd} 0.7 {ftank})
vtankn   tnsrc   0      sin({vdd} -0.7 {ftank})
rtankpl  tpsrc   tankpl 5
rtanknl  tnsrc   tanknl 5
rtankph  tpsrc   tankph 5
rtanknh  tnsrc   tanknh 5

* ------------------------------------------------------------------------------
* Island with B2 low
* ------------------------------------------------------------------------------

vbodyl   bodyl   0      0.40
xpairl   tankpl tanknl srcl bodyl vdd              vco_pair
xsegl    tankpl tanknl bodyl on b2l vddd 0         vco_segment
xbiasl   srcl vprel on preset vdd vddd 0           vco_bias

* ------------------------------------------------------------------------------
* Island with B2 high
* ------------------------------------------------------------------------------

vbodyh   bodyh   0      0.40
xpairh   tankph tanknh srch bodyh vdd              vco_pair
xsegh    tankph tanknh bodyh on b2h vddd 0         vco_segment
xbiash   srch vpreh on preset vdd vddd 0           vco_bias

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The mean is taken over 40 whole periods so the junctions' charging current
* cancels. What is left of it is numerical and moves with the time step by
* up to about 0.08 uA, far below the limit but larger than the DC junction
* current itself.

.save i(vbodyl) i(vbodyh) v(srcl) v(srch)

.control
tran 2p 20.5n 0 2p
meas tran ibody_low_a  avg i(vbodyl) from=4.098n to=20.492n
meas tran ibody_high_a avg i(vbodyh) from=4.098n to=20.492n
meas tran src_v        avg v(srch)   from=4.098n to=20.492n
let body_low_ua = -ibody_low_a*1e6
let body_high_ua = -ibody_high_a*1e6
echo "body_ua = $&body_low_ua"
echo "body_ua = $&body_high_ua"
.endc

.end
