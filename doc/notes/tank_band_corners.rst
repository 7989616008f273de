Band edges of the tank at the corners
=====================================

The first cut of vco_tank had a 62 fF bank unit (5.42 x 5.42 um) and a fixed
MIM of 23.8 x 23.8 um on each side. The pair's capacitance was estimated for
two 45 um devices.

Seen
----

In the tank testbench on the schematic, the band ran from 2.26 to 2.62 GHz at
typical. At the slow corner the top setting (code 0, VTUNE at VDD - 0.1 V)
reached only 2.502 GHz, and at the fast corner the bottom setting (code 7,
VTUNE at 0.1 V) reached 2.369 GHz. Both edges were within about 10 MHz of the
band of 2.38 to 2.50 GHz before any large-signal effect.

Cause
-----

The pair, detector, buffer and wiring together give far less than the
0.40 pF differential that the budget assumed, so fixed MIM makes up about
three quarters of the tank. Every MIM capacitor moves by 12 to 15 % over the
corners, so the band moves by about 4.6 % in frequency from typical to either
end, more than the budget's split allowed for.

Fix
---

The bank unit was raised to 5.83 x 5.83 um (71 fF), which widens the band
at typical to 2.23 to 2.64 GHz. The pair estimate was taken from vco_pair
as it now stands (two 20 um devices), and the fixed MIM was then set by
large-signal runs. Those were transients of the oscillator copy of
bench/noise.spice alone (BODY held at 0.20 V), run outside sign-off. With a fixed MIM of
24 x 24 um the carrier sat 13 to 17 MHz above the small-signal resonance at
the band edges, at 2.539 GHz (slow, code 0, VTUNE high) and 2.372 GHz (fast,
code 7, VTUNE low), so the fast bottom edge had only 8 MHz of margin. The
fixed MIM is now 24.2 x 24.2 um, which gave 2.522 GHz and 2.361 GHz in the
same runs, about 20 MHz inside the band at both ends. At slow, codes 0 and 1
overlapped by 27 MHz (34 % of code 0's range) in those runs.

The fixed MIM is the knob to move if the pair is resized.
