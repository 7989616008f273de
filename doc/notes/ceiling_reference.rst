Threshold-referenced body ceiling
=================================

The ceiling divider at 4/9 of VDD put BODY's ceiling at 0.320 V at the slow
corner, 80 mV under what the body may use, because it falls with VDD. The
detector now takes its ceiling from a reference on VDDD whose level is set
by resistor ratios and follows the lvt threshold.

Design
------

A beta multiplier of lvt devices (XMA and eight units XMB, W/L 20/0.5 each,
RS of six 10 um res_high_po units) sets a PTAT current of about 1.2 uA in a
pfet_01v8_lvt mirror at W/L 1/4 a unit. An lvt cascode (XCAS), biased from
half a mirror unit into two lvt diodes, holds the drain of XMB near 0.5 V.
Two mirror units feed CEILING, which sees RB (16 units) to VSS and RA (13
units) in series with the lvt diode XMD (63/0.25) to VSS. CEILING is
therefore RB / (RA + RB) times the sum of the diode's Vgs and the PTAT drop
across RA, and rises by about 0.5 mV/K. A start-up inverter (XKUP fed from
ON, XKSENSE on CASBIAS) pulls current out of PGATE into NGATE until the
mirror conducts. In power-down PGATE goes to VDDD and NGATE and CASBIAS to
VSS. The ceiling switch (nfet_01v8, 0.42/0.15) closes with the series
switch.

The settling is set by PGATE, whose gate load is charged by the diode XPB
alone. The mirror units stay at L 4, in strong inversion, because their
offset sets most of the mismatch, and the node is made faster with fewer
units (4.5 rather than 7) at 1.7 times the current each.

Results
-------

The figures below come from the schematic with bench/ceiling.spice, in the
run ``signoff sim signoff/hebvco.toml ceiling --corner
typical,slow,fast,slow_hot,fast_cold -j 2``. The level is the tap's mean
over 2.00 to 2.05 us with BODY resting on it, the error is the tap's
distance from that level 250 ns after ON (10 ns before the release), and
the drift is its change over the last 50 ns before the release.

The level, the tap's error and drift, its start-up peak and the VDDD
current at each corner are listed below.

==========  =========  =========  =========  ========  ==========  =========
Corner      Level (V)  Error at   Drift      Peak (V)  Hold pole   VDDD (uA)
                       250 ns     (mV)                 (ns)
                       (mV)
==========  =========  =========  =========  ========  ==========  =========
typical     0.339      -0.1       -0.5       0.88      149         4.69
slow        0.330      1.4        -6.0       0.60      200         3.89
fast        0.346      -3.9       -0.3       1.19      100         5.97
slow_hot    0.357      0.4        -2.1       0.69      166         4.65
fast_cold   0.326      -1.8       -0.3       1.19      126         5.00
==========  =========  =========  =========  ========  ==========  =========

At the slow corner the tap is still 7 mV above its level 200 ns after ON
and reaches 1.4 mV only at 250 ns, so it settles just before the release
there rather than well before it.

At the fast corners the error is not a settling tail, since the drift is
under 0.1 mV. It is the shift of the level by the sampler's leakage into
BODY at zero swing, through the ceiling's source resistance, and it is
absent from the tap's operating point without BODY. The tap overshoots to
0.60 to 1.19 V during the start-up, while the ceiling switch is open.
In power-down the reference draws the same leakage as before (under
0.02 uA from VDDD at the fast corner).

With 30 mismatch samples at the slow corner and VDDD 1.95 V the level
spreads over 0.290 to 0.358 V (sigma 14 mV), and with the 8 samples of the
same run BODY's maximum is 0.348 V. The mismatch comes mostly from the
offset of XMA against XMB and of the mirror units, which the ratio RA / RS
amplifies by about four.

The loop was run in bench/detector.spice from the schematic of the
reference, pair and segment with the drawn tank and buffer. Both runs
exceeded the bench's 7 minute budget under ``signoff sim`` on the shared
machine, so the decks that signoff wrote were run by ngspice alone. The
figures are below, the ripple being BODY's peak to peak over 0.8 to 0.9,
0.95 to 1.05 and 1.1 to 1.2 us.

===============================  ========  ========  =====================  =======
Run                              BODY max  BODY      BODY ripple            Swing
                                 (V)       settled   (mV)                   settled
                                           (V)                              (V p-p)
===============================  ========  ========  =====================  =======
slow_hot, code 7, VTUNE 0.1 V    0.363     0.359     10.0, 8.8, 8.1         1.065
fast_cold, code 0, VTUNE 0.78 V  0.378     0.317     43.3, 43.2, 43.3       2.574
===============================  ========  ========  =====================  =======

The 43 mV of ripple at fast_cold is neither the reference settling nor a
limit cycle of the body loop. A 2 us run of the same deck with the previous
reference gave 43.2 mV in each 100 ns window from 1.1 to 2.0 us, with the
spectrum at 5.34 GHz, twice the carrier, and BODY's mean over each 2 ns
within 1.1 mV p-p. It is feedthrough of the tank at twice the carrier, and
the mean of BODY moved by 0.03 mV between 1.0 and 1.15 us. At slow_hot BODY
still rises by 1.4 mV over that interval, along the hold pole. The 8
sample runs of the detector bench at the slow corner with VDDD 1.95 V were
not run.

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
  1.60 to 1.95 V. With it the move is under 3 mV.
- A reference summing Vgs and a PTAT drop cannot be flat at 0.385 V, since
  Vgs falls by about 0.8 mV/K below threshold. The resistor ratio RB / (RA
  + RB) scales a larger sum down to the ceiling.
- The first reference (0.7 uA core, seven mirror units at 1/4, three diodes
  of 63/0.25) was still 18 to 21 mV above its level at the release at the
  slow corners. A small current step into PGATE decayed with a time
  constant of about 70 ns at ss, 0 C, and extra capacitance on PGATE
  slowed it most, so PGATE was the slow node. The tap's level from that
  run (0.311 to 0.342 V, the operating point without BODY) was also lower
  than the figures first given for it.
- Mirror units at L 2 settled within 0.2 mV at the release, but the sigma of
  the level at slow with VDDD 1.95 V rose from 14 to 27 mV over 30 samples.
  Units of 0.42/4 kept the mismatch and did not settle faster, because
  the strong inversion lowered their transconductance as much as their
  load.
- After the mirror was made faster, CASBIAS lagged the kick. XMB then
  turned on late and pulled PGATE 0.15 V past its level. A smaller cascode
  and bias branch fixed that. A weaker kick (XKICK at L 2 to 4) only
  stretched the start-up at ss, 0 C.
- The three diodes XMD behind RA left a 50 ns tail on DIODE at ss, 0 C.
  One device has a third of that load.
- One output unit with twice RA and RB settled as well but doubled the
  ceiling's source resistance, and BODY took about 300 ns to reach it
  after the release at slow_hot (code 7, VTUNE 0.1 V). Two units with the
  old resistors cost 1.2 uA more, and the core current was trimmed to 1.2
  uA to stay under 6 uA from VDDD.
