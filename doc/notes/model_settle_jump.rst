Settling time that jumps on a few ppm
=====================================

Seen
----

The wake bench's settling times at code 3 and mid VTUNE on the drawn core
are 315 ns at typical, 141 ns at fast and 311 ns at fast_cold, and the eight
mismatch samples at typical spread from 134 to 340 ns, four of them under
146 ns (sign-off run of d805ad5). A model compared
with the transistors at that setting would miss the 15 % limit on any small
error in its frequency.

Cause
-----

The settling time is set by the carrier's frequency, which must come within
0.1 % of its settled value. During the preset BODY sits at 0.4 VDD, away
from its settled level, and the frequency moves by about 38 ppm per mV of
BODY. At code 3 the preset's offset is 1110 ppm at typical, 874 ppm at fast
and -1066 ppm at fast_cold, each within 15 % of the 1000 ppm band. Above the
band the carrier settles only once the body loop has moved BODY after the
release at REF edge 10 (about 300 ns). Below it the carrier settles at the
end of the start-up (about 100 to 140 ns). A few ppm decide between the two.

Fix
---

The model bench compares the two wake-ups at code 4 with VTUNE at
VDD - 0.1 V. There the tune bench's settled BODY puts the preset's offset
near 570 ppm at typical, 300 ppm at fast, 1800 ppm at slow, 2800 ppm at
slow_hot and -2000 ppm at fast_cold, clear of the band at every corner.
The model's wake-up error there was 0.5 to 4.1 % over the five corners
(model bench runs on commit 92a2b78, each corner alone with signoff sim).
The wake bench itself is unchanged: its rows hold at every corner with
margin, whichever side of the band the preset falls.
