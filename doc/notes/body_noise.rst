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

XPO's gate now takes PGATE through a long lvt PMOS held on by a gate at
VSS, against two 10 x 10 um lvt MOS capacitors on VDDD. No DC current
flows into a gate, so the filter leaves the ceiling's level where the
mirror puts it, and BODY, which carries the junction and sampler currents,
gains no series resistance. A switch shorts the filter while the reference
starts.

The first cut had a 20 um resistor (about 2.7 Mohm, 4.7 us) and the switch
opening at the release. It cut BODY's noise at 1 MHz to 18.1 nV/sqrt(Hz)
on the schematic, but it failed in the time domain. The filter's
capacitors hung on PGATE through the switch and slowed it, so at the
release PGATE was still 30 to 100 mV from its level. The filter then held
that error and let it go with its own time constant, so the ceiling, and
BODY with it, kept moving for microseconds. In the wake bench at slow_hot
BODY fell from 0.288 to 0.256 V between the release and 1.5 us with the
ceiling's DC level at 0.354 V, and in the noise bench the settled BODY lay
11 to 72 mV away from it.

The resistor was then cut to 5 um, and the switch is held on for about
0.7 us after the release by its own RC (two 20 um PMOS into a MOS
capacitor, cleared by PRESET), so PGATE and the filter settle together
before the filter takes over. On the extraction the PMOS resistor proved
nearly off at slow (77 Mohm with PGATE at 0.67 V), so the filter held a
start-up error for tens of microseconds and the wake drift there was
44.8 ppm. The resistor is now a 10 um lvt NMOS held on from VDDD, 0.33 to
0.55 Mohm over the corners, and the drift at slow fell to 6.2 ppm.

The figures below are from the clean-clone sign-off run of commit 17dde25,
noise bench, extracted core.

==========  ==========  ===========  ===========  ===========  ===========
Corner      K_body      BODY noise   Body term    Leeson term  Total
            (MHz/V)     1 MHz (nV)   (dBc/Hz)     (dBc/Hz)     (dBc/Hz)
==========  ==========  ===========  ===========  ===========  ===========
typical     -103.2      18.2         -117.5       -117.8       -114.7
slow_hot    -98.9       18.5         -117.8       -114.9       -113.1
==========  ==========  ===========  ===========  ===========  ===========

That meets the row at typical and the stretch row at slow_hot. XPO's own
channel noise (about 12.4 nV/sqrt(Hz) at 1 MHz on the schematic) and the
diode XMD (5.9) are now the largest terms, so the goal of -115 would need
a larger output current into a lower ceiling resistance, or more hold
capacitance. At 100 kHz BODY's noise is 72 nV/sqrt(Hz) at typical, where
the filter's resistor adds its own below the filter's pole.
