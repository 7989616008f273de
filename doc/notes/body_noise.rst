Body path in the phase noise
============================

BODY is a second tuning input. Its noise, times K_body, adds to the
Leeson term by narrow-band FM, L(fm) = (K_body v_n)^2 / (2 fm^2). With the
first detector it set the phase noise at 1 MHz. The figures below are from
the noise bench (signoff sim, noise, typical), code 3, mid VTUNE.

Starting point
--------------

On the extraction of commit 2ef339a, with the bench as it was before the
fixes of "Noise bench DC state after the transient", K_body was -97.6 MHz/V and BODY's
noise 93, 72 and 40 nV/sqrt(Hz) at 100 kHz, 1 MHz and 3 MHz. The body term
was -106.1 dBc/Hz and the total -105.8, against a row of -112. Nearly all
of it came from the ceiling reference's core: the beta multiplier at 1.2 uA
and its res_high_po units, reaching BODY through the mirror's gate PGATE
and the output device XPO.

Attempt 1: a quieter core and more hold capacitance
---------------------------------------------------

The core was run at four times its current at the old current densities,
so that its noise falls against the output's current, and a second hold
capacitor of 2.2 pF was placed at the core's level beside the tank,
making 3.5 pF in all. On the schematic BODY's noise at 1 MHz fell to
33.3 nV/sqrt(Hz), the body term to -111.7 dBc/Hz and the total to
-110.7 dBc/Hz, K_body -110.7 MHz/V, Leeson term -117.7. The row was still
missed. The core's devices through PGATE (XMA, XPB, XMB and RS) still gave
27.5 of the 33.4 nV/sqrt(Hz), and the hold capacitance could not grow
further without room outside the core's outline and a slower loop at
slow_hot.

Attempt 2: a filter at the output's gate
----------------------------------------

XPO's gate now takes PGATE through a 20 um long lvt PMOS held on by a gate
at VSS, about 2.7 Mohm at typical, against two 10 x 10 um lvt MOS
capacitors on VDDD. No DC current flows into a gate, so the filter leaves
the ceiling's level where the mirror puts it, and BODY, which carries the
junction and sampler currents, gains no series resistance. A 2 um PMOS
switch shorts the filter until the release, so the ceiling reaches its
level within the preset. On the schematic BODY's noise at 1 MHz fell to
18.1 nV/sqrt(Hz), the body term to -117.1 dBc/Hz and the total to
-114.3 dBc/Hz, which meets the row. XPO's own channel noise (12.8
nV/sqrt(Hz)) and the diode XMD (6.0) are now the largest terms, so the
goal of -115 would need a larger output current into a lower ceiling
resistance, or more hold capacitance.
