First DRC of the drawn detector
===============================

Seen
----

The first GDS of vco_detector failed four rules: npc spacing (npc.2) along
the gate bars of the pfet row, met3 spacing to the MIM's bottom plate
(capm.2b_a in KLayout's deck, capm.11 in Magic's) at BODY's via stack, and
met2 spacing in channel one, where the met2 pad of the DEGEN riser stood
0.065 um from the pad of an XMB source on the same track. After the rows
were reordered, a via1 spacing error (via.2) followed where the KICK stripes
of XKUP and XKOFF met the same track 0.24 um apart.

Cause
-----

Each device drew npc only round its own gate bar and pad, so neighbouring
devices left gaps under 0.27 um. BODY's stack sat 1 um from the plate,
within the 1.2 um that the plate needs from other met3. The channel drew a
pad for every pin, and pads of one net closer than the met2 spacing were
left apart, as were two via1 cuts of one net.

Fix
---

One npc strip now runs along the gate bars of each row, BODY's stack is
centred 2 um left of the plate, pads of one net closer than 0.3 um are
bridged in met2, and a pin within 0.5 um of the last stacked pin of its net
is joined to it in metal and gets no cut of its own.
