Threshold-referenced body ceiling
=================================

The ceiling divider at 4/9 of VDD put BODY's ceiling at 0.320 V at the slow
corner, 80 mV under what the body may use, because it falls with VDD. The
detector now takes its ceiling from a reference on VDDD whose level is set
by resistor ratios and follows the lvt threshold.

Design
------

A beta multiplier of lvt devices (XMA and eight units XMB, W/L 10/0.5 each,
RS of ten 10 um res_high_po units) sets a PTAT current in a pfet_01v8_lvt
mirror at L 4. An lvt cascode (XCAS), biased from a mirror copy into two
lvt diodes, holds the drain of XMB near 0.5 V. Four mirror units feed
CEILING, which sees RB (13 units) to VSS and RA (11 units) in series with
the lvt diode XMD (3 x 63/0.25) to VSS. CEILING is therefore RB / (RA + RB)
times the sum of the diode's Vgs and the PTAT drop across RA. A start-up
inverter (XKUP fed from ON, XKSENSE on CASBIAS) pulls current out of PGATE
into NGATE until the mirror conducts. In power-down PGATE goes to VDDD and
NGATE and CASBIAS to VSS. The ceiling switch (nfet_01v8, 0.42/0.15) closes
with the series switch.

Results
-------

The DC levels below come from the schematic, from ngspice operating points
of the reference alone with the kit's continuous models, outside signoff.
The two right-hand rows are the point at which the ceiling is highest (ss,
resistors low, VDDD 1.95 V).

==========================================  ===========  ===========
Point                                       CEILING (V)  VDDD (uA)
==========================================  ===========  ===========
typical (tt, 27 C, VDDD 1.80 V)             0.351        4.72
slow (ss, 0 C, VDDD 1.60 V, res high)       0.354        3.98
fast (ff, 70 C, VDDD 1.95 V, res low)       0.346        5.94
slow_hot (ss, 70 C, VDDD 1.60 V, res high)  0.374        4.77
fast_cold (ff, 0 C, VDDD 1.95 V, res low)   0.331        4.95
ss, 0 C, VDDD 1.95 V, res low               0.352        5.30
ss, 70 C, VDDD 1.95 V, res low              0.375        6.35
==========================================  ===========  ===========

bench/ceiling.spice (``signoff sim signoff/hebvco.toml ceiling``) runs the
detector at zero swing with ON and PRESET as the sequencer drives them. The
reference starts within about 50 ns of ON at all five corners, and draws
under 0.02 uA from VDDD in power-down at the fast corner. Its output
overshoots to 0.65 to 0.84 V during start-up and is still 28 to 66 mV above
its level 150 ns after ON, so it is not settled at the release. With eight
mismatch samples at typical, CEILING before the release spreads over 0.308
to 0.351 V (sigma 13 mV).

The loop was run in bench/detector.spice with the 2 x 80 um pair, the 7 um
footer and the B2 segment, from the schematic. The figures are below, with
the ripple taken over 1.1 to 1.2 us.

=====================================  ========  ========  ======  ======  =======
Run                                    BODY max  BODY      Time    BODY    Swing
                                       (V)       settled   const.  ripple  settled
                                                 (V)       (ns)    (mV)    (V p-p)
=====================================  ========  ========  ======  ======  =======
slow_hot, code 7, VTUNE 0.1 V          0.349     0.345     109     8.1     1.127
slow_hot, code 3, VTUNE 0.1 V          0.349     0.345     127     7.4     1.136
fast_cold, code 0, VTUNE 0.78 V        0.379     0.308     35      44.5    2.617
=====================================  ========  ========  ======  ======  =======

The 44.5 mV of BODY ripple at fast_cold is not explained yet. BODY was still
moving between 0.7 and 1.0 us there (0.307 to 0.317 V), which may be the
reference's settling tail rather than a limit cycle, but longer runs are
needed to tell.

What failed on the way
----------------------

- An NGATE sense in the start-up released the kick before the mirror had
  turned on, and the core stayed off. The sense now watches CASBIAS.
- Long pull-ups gated by ONB coupled KICK to -0.38 V as ONB fell, and
  pfet_01v8 at L 20 gave internal nodes of -10 V in the transient. XKUP is
  one 0.42/8 device fed from ON with its gate on CASBIAS.
- At ff, 70 C the mirror's leakage left CASBIAS high enough in power-down
  to hold KICK low, and the reference never started. XCOFF clears CASBIAS.
- Without the cascode, the DIBL of XMB moved CEILING by 16 mV over VDDD
  1.60 to 1.95 V. With it the move is under 7 mV.
- A reference summing Vgs and a PTAT drop cannot be flat at 0.385 V, since
  Vgs falls by about 0.8 mV/K below threshold. The resistor ratio RB / (RA
  + RB) scales a flat sum of about 0.55 V down to the ceiling.

Open
----

The settling tail (gate load on NGATE and PGATE against a 0.7 uA core) and
the mismatch spread (offset of XMA and XMB, amplified by about 3.5 through
RA / RS) must both shrink before this reference meets its budget.
