Pair bracket
============

1 Design
--------

The cross-coupled pair (vco_pair) has no tail source, so its swing is set
by its own strength against the tank loss and by the trough floor of the
footer in vco_bias. The bracket testbench (bench/bracket.spice) forces BODY
from a source and measures how far the body can move the settled swing. It
runs one tank at band code 4 with VTUNE at VDD / 2, the pair, the bias with
ON high and PRESET low, the buffer with 20 fF on each output and the coil.
The oscillation starts from seeded noise with BODY at 0.40 V, and BODY then
steps to 0.20 V and to 0 V. Each figure is taken over the last 20 ns of its
step.

2 Results
---------

The figures below come from the schematic, from bench/bracket.spice at the
typical, slow and fast corners, with each pair device at 20 um and the
footer at 20 um.

=======  ======  =================  ==============  ===============
Corner   BODY    Swing (V p-p)      Pair current    Drain peak (V)
                                    (mA)
=======  ======  =================  ==============  ===============
typical  0       2.229              2.134           1.322
typical  0.20 V  2.286              2.228           1.340
typical  0.40 V  2.347              2.350           1.360
slow     0       0.001              0.291           0.720
slow     0.20 V  0.675              0.694           0.878
slow     0.40 V  1.434              1.396           1.049
fast     0       2.703              2.618           1.539
fast     0.20 V  2.731              2.675           1.549
fast     0.40 V  2.763              2.763           1.561
=======  ======  =================  ==============  ===============

Swing rises with BODY at every corner. At the slow corner the pair keeps
1.43 V p-p with BODY at 0.40 V, above the 1.2 V that the sizing needs, and
stops oscillating with BODY at 0 V. At the fast corner the swing with BODY
at 0 V is 2.70 V p-p, which is 0.10 V above the 2.6 V that the sizing
allows.

3 Body authority
----------------

At the typical and fast corners the trough device enters triode, so the
swing is held by the trough floor and the body moves it by only 0.12 and
0.06 V p-p over its full range. At the slow corner the pair is current
limited and the body moves the swing by more than 1.4 V p-p. In runs of the same
testbench at the slow and fast corners with 16 um and 18 um pair devices,
the fast swing with BODY at 0 V fell only to 2.57 and 2.66 V p-p, while the
slow swing with BODY at 0.40 V fell to 0.82 and 1.15 V p-p. No pair width
alone meets both bounds with this footer.

4 Band ends
-----------

The same testbench was run at the two band ends where the tank's Rp is
lowest and highest, with the settings of the table below overriding code 4
and VTUNE at VDD / 2. The figures come from the schematic. At the fast end
BODY was stepped to 0.31 V instead of 0.40 V, which is where the detector
holds it there.

=====================  ======  =================  ==============  ===============
Setting                BODY    Swing (V p-p)      Pair current    Drain peak (V)
                                                  (mA)
=====================  ======  =================  ==============  ===============
slow, code 7, 0.1 V    0       0.001              0.299           0.719
slow, code 7, 0.1 V    0.20 V  0.223              0.465           0.773
slow, code 7, 0.1 V    0.40 V  0.795              0.960           0.903
fast, code 0, 0.78 V   0       2.997              2.537           1.625
fast, code 0, 0.78 V   0.20 V  3.012              2.572           1.631
fast, code 0, 0.78 V   0.31 V  3.022              2.603           1.634
=====================  ======  =================  ==============  ===============

Both ends miss the specification's 0.9 to 2.8 V p-p at every body voltage,
by 0.11 V p-p at the slow end with BODY at 0.40 V and by 0.20 V p-p at the
fast end with BODY at 0 V. The drain peak stays below 1.8 V.
