.. ==============================================================================
.. datasheet.rst    hebvco 2.4 GHz LC-VCO datasheet
.. ==============================================================================

=======================================
hebvco 2.4 GHz LC-VCO macro, datasheet
=======================================

1 Description
=============

hebvco is a 2.4 GHz LC-VCO hard macro on SKY130 for the radio of a
low-power wireless sensor chip. It wakes from power-down to a settled
carrier in 1.5 us at every corner from 0.72 to 0.88 V and 0 to 70 C, and
raises READY when the carrier may be used.

A tail-less cross-coupled pair of nfet_01v8_lvt (2 x 80 um at L 0.5) sits in
an isolated p-well over deep n-well. An adaptive body-bias loop drives that
p-well (BODY). A symmetric NMOS detector samples the lower swing peak of the
tank onto a MIM hold capacitor, so BODY falls as the trough nears ground and
rises towards a threshold-referenced ceiling as the swing shrinks. The
pair's 9.6 um footer sets the trough floor, and a quarter-size segment joins
the pair at band codes 4 to 7. A sequencer on VDDD, clocked by the 32 MHz
reference, presets BODY to 0.4 VDD, hands it to the loop and raises READY.
The carrier is tuned by a 3-bit MIM bank (B[2:0]) and a MOS varactor on
VTUNE. The 5 nH centre-tapped coil is placed outside the drawn core.

The block diagram is shown below.

::

   VDD -- coil centre tap (5 nH differential, Q 12, outside the core)
            | TANKP / TANKN
            +-- vco_pair (M1, M2 lvt, body = BODY) -- SRC -- vco_bias (footer, 0.4 VDD divider) -- VSS
            +-- vco_segment (M5, M6 lvt on BODY, own footer on ON and B2)
            +-- vco_tank (varactor on VTUNE, 3-bit MIM bank on B[2:0])
            +-- vco_detector (trough sampler, hold capacitor, ceiling reference) -- BODY
            +-- vco_buffer -- OUTP / OUTN
   REF, EN -- hebvco_sequencer (VDDD) -- ON, PRESET --> vco_bias, vco_detector, vco_buffer
                                      +-- READY

2 Pins
======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 54

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 0.72 to 0.88 V
     - core, detector, buffer and coil centre tap
   * - VDDD
     - supply
     - 1.60 to 1.95 V
     - sequencer, band drivers and switch drivers
   * - VSS
     - ground
     - 0 V
     - common ground
   * - VTUNE
     - analog in
     - 0 to VDD
     - fine tuning, a higher VTUNE gives a higher frequency
   * - B2, B1, B0
     - in, VDDD
     - static
     - band code, B2 the MSB, a higher code adds capacitance
   * - EN
     - in, VDDD
     - asynchronous
     - wake when high, power-down when low
   * - REF
     - in, VDDD
     - 32 MHz
     - reference clock, may run in power-down
   * - OUTP, OUTN
     - out, VDD
     - 2.38 to 2.50 GHz
     - buffered differential carrier, for a 20 fF load each
   * - READY
     - out, VDDD
     - 
     - carrier settled

3 Operating conditions
======================

Every figure in this datasheet is judged at each corner below, unless its
row names fewer. VDDD takes the value of the standard cells' Liberty corner.

.. generated conditions begin

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 17dde25; make datasheet rewrites it.

The macro is specified at the five corners below. Resistors and capacitors
take the corner named in the last column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - VDDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - typical
     - tt
     - 0.80
     - 1.80
     - 27
     - typical
   * - slow
     - ss
     - 0.72
     - 1.60
     - 0
     - high
   * - fast
     - ff
     - 0.88
     - 1.95
     - 70
     - low
   * - slow_hot
     - ss
     - 0.72
     - 1.60
     - 70
     - high
   * - fast_cold
     - ff
     - 0.88
     - 1.95
     - 0
     - low

.. generated conditions end

4 Electrical characteristics
============================

The figures below come from signoff's runs of the benches. The wake, tune,
power-down and detector benches simulate the flat extraction of the drawn
core (hebvco_core), with the fingers of each device merged and the wiring
that a capacitance-only extraction leaves out added from the drawn
geometry. The coil is the model above the core in every bench. The junction
bench holds the leaves' own extractions, and the noise bench holds the
extracted core and the leaves. The view column gives this for each row.

signoff's own tables label the wake, tune and power-down figures
"schematic". Those benches also hold kit standard cells (the READY load and
the co-simulated sequencer's input and output buffers, and the synthesised
sequencer in the power-down bench), which signoff simulates from the kit's
SPICE netlists with no layout extracted, as a note in its report says. The
core in each of those runs is its extraction.

.. generated electrical begin

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 17dde25; make datasheet rewrites it.

The table below gives each row of the specification and of the project's own
that is not a wake-up, power, model or logic figure, from the sign-off run
of commit 17dde25. Min and Max run over every corner, setting and sample of
the row, and Typ over those at typical.

.. list-table::
   :header-rows: 1
   :widths: 16 9 12 9 16 22 14

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Corners
     - View
   * - loop_stability
     - 0.0229
     - 0.0229
     - 0.03633
     - at most 2 %
     - all five
     - extracted core
   * - tuning_coverage
     - 0
     - 0
     - 0
     - at most 0 MHz
     - all five
     - extracted core
   * - swing
     - 1.114
     - 1.842 to 2.084
     - 2.75
     - 0.9 to 2.8 V
     - all five
     - extracted core
   * - drain_peak
     - 0.984
     - 1.251 to 1.305
     - 1.57
     - at most 1.8 V
     - all five
     - extracted core
   * - drain_peak_wake
     - 1.006
     - 1.266
     - 1.54
     - at most 1.8 V
     - all five
     - extracted core
   * - body_voltage
     - 0.3362
     - 0.3514
     - 0.3832
     - at most 0.4 V
     - all five
     - extracted core
   * - body_band
     - 0.2956
     - 0.333 to 0.3463
     - 0.3764
     - at most 0.4 V
     - all five
     - extracted core
   * - body_current
     - -0.06302
     - -0.03836 to -0.03483
     - 0.0126
     - at most 1 uA
     - all five
     - extracted leaves
   * - phase_noise
     - -117.8
     - -117.8
     - -117.8
     - at most -112 dBc/Hz (stretch)
     - typical
     - extracted core and leaves
   * - band_overlap
     - 39.42
     - 53.57
     - 67.51
     - at least 20 % (stretch)
     - all five
     - extracted core
   * - wake_settled_drift
     - 1.141
     - -
     - 18.17
     - at most 100 ppm
     - slow, slow_hot, fast_cold
     - extracted core
   * - phase_noise_total
     - -114.7
     - -114.7
     - -114.7
     - at most -112 dBc/Hz
     - typical
     - extracted core and leaves
   * - phase_noise_total_hot
     - -113.1
     - -
     - -113.1
     - at most -112 dBc/Hz (stretch)
     - slow_hot
     - extracted core and leaves
   * - swing_weakest_mismatch
     - 1.158
     - -
     - 1.169
     - 0.9 to 2.8 V
     - slow_hot, 8 samples (bit0=1 bit1=1 bit2=1 vtune_v=0.1)
     - extracted core
   * - swing_largest_mismatch
     - 2.751
     - -
     - 2.759
     - 0.9 to 2.8 V
     - fast_cold, 8 samples (bit0=0 bit1=0 bit2=1 vtune_v=0.78)
     - extracted core
   * - band_margin
     - 67.68
     - 80.77
     - 80.77
     - at least 30 MHz
     - all five
     - extracted core
   * - body_ceiling_mismatch
     - 0.3135
     - -
     - 0.325
     - at most 0.4 V
     - slow, 8 samples (vddd=1.95)
     - extracted core

.. generated electrical end

The swing, drain peak and BODY rows run over the 16 tune settings (band
codes 0 to 7 at VTUNE 0.1 V and at VDD - 0.1 V), and the junction current
over the two B2 states. The tune bench reads frequencies about 0.18 % low
because of its 9.9 ps maximum time step.

The phase-noise rows are estimates, not a periodic noise analysis, which
ngspice lacks. The noise bench first runs the extracted core closed loop
from noise at code 3 and mid VTUNE, with the preset released at 300 ns as
the sequencer releases it, and takes the settled BODY, swing and frequency
over 1160 to 1200 ns. The active devices' noise is then taken from a
.noise of an open-loop copy of the leaves, whose pair cannot regenerate and
whose BODY is held at the closed loop's settled value. The noise of the
pair's devices at the tank, referred to a current, gives the noise factor,
and AC gives the tank's Q. This Leeson term is the specification's
phase_noise row, and its method is unchanged.

BODY is a second tuning input, so its noise reaches the carrier as
narrow-band FM, L(fm) = (K_body v_n)^2 / (2 fm^2). The same transient then
forces BODY 20 mV below and above its settled value through a noiseless
1 mS transconductor, and the carrier's change between the two levels,
measured as in the tune bench, gives K_body. The core is then held at DC
with ON high and PRESET low, and .noise of BODY gives its density. At DC
the tank nodes sit at VDD and the sampler is off, so its conduction at the
settled swing is represented by a noiseless conductance from BODY, the
loop's conductance found from the forced levels less the ceiling's own,
returned to a source that keeps BODY at its settled value. The sampler's
own noise, folded down from the carrier, is left out. The body term is
power-summed with the Leeson term into pn_total_1mhz_dbc, which the rows
phase_noise_total (typical) and phase_noise_total_hot (slow_hot, stretch)
hold to -112 dBc/Hz.

The figures below are from the clean-clone sign-off run of commit 17dde25,
on the extracted core.

=================================  ==========  ==========
Figure                             typical     slow_hot
=================================  ==========  ==========
BODY settled (V)                   0.345       0.349
K_body (MHz/V)                     -103.2      -98.9
BODY noise at 100 kHz (nV/√Hz)     71.9        130.5
BODY noise at 1 MHz (nV/√Hz)       18.2        18.5
BODY noise at 3 MHz (nV/√Hz)       6.3         5.9
Body term at 100 kHz (dBc/Hz)      -85.6       -80.8
Body term at 1 MHz (dBc/Hz)        -117.5      -117.8
Leeson term at 1 MHz (dBc/Hz)      -117.8      -114.9
Total at 1 MHz (dBc/Hz)            -114.7      -113.1
=================================  ==========  ==========

The body term at 1 MHz is set by the ceiling's output device XPO and the
diode XMD. Below about 100 kHz the body path dominates, so a synthesiser
loop of a few hundred kHz bandwidth is expected to suppress it. The goal of
-115 dBc/Hz at typical is missed by 0.3 dB.

5 Wake-up timing
================

The sequencer counts rising REF edges after EN rises. Its schedule is given
below.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 10 60

   * - REF edge
     - ON
     - PRESET
     - READY
     - Event
   * - before 2
     - 0
     - 0
     - 0
     - power-down, BODY held at VSS by the discharge switch
   * - 2
     - 1
     - 1
     - 0
     - footer, buffer and divider on, BODY preset to 0.4 VDD, the oscillation grows from noise
   * - 10
     - 1
     - 0
     - 0
     - preset released, the detector drives BODY
   * - 48
     - 1
     - 0
     - 1
     - READY

EN low resets the schedule at once. ON and READY are gated by EN, so
power-down does not wait for a REF edge. The settle time is measured from EN
to the last time before 2.0 us at which the carrier lies outside 10 % of its
settled swing or 0.1 % of its settled frequency, and the start time from EN
to the swing's first reaching 90 % of its settled value.

.. generated wake begin

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 17dde25; make datasheet rewrites it.

The wake-up figures of the sign-off run of commit 17dde25 are listed below,
counted from the rising edge of EN.

.. list-table::
   :header-rows: 1
   :widths: 16 9 12 9 16 22 14

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Corners
     - View
   * - wake_typical
     - 308.2
     - 308.2
     - 308.2
     - at most 1500 ns
     - typical
     - extracted core
   * - wake_corners
     - 221.5
     - 308.2
     - 603.7
     - at most 1500 ns
     - all five
     - extracted core
   * - wake_mismatch
     - 225.5
     - 225.5 to 335.5
     - 335.5
     - at most 1500 ns
     - typical, 8 samples
     - extracted core
   * - ready_time
     - 47.57
     - 47.57
     - 47.58
     - 47 to 48.1 REF periods
     - all five
     - extracted core
   * - ready_swing
     - 0.002138
     - 0.003268
     - 0.115
     - at most 10 %
     - all five
     - extracted core
   * - ready_frequency
     - 4.93
     - 13.75
     - 108.7
     - at most 1000 ppm
     - all five
     - extracted core
   * - startup
     - 54.7
     - 58.82
     - 105.9
     - at most 1500 ns
     - all five
     - extracted core
   * - startup_mismatch
     - 58.07
     - 58.07 to 58.45
     - 58.45
     - at most 1500 ns
     - typical, 8 samples
     - extracted core
   * - wake_weakest_start
     - 122.3
     - -
     - 122.3
     - at most 290 ns
     - slow_hot (bit0=1 bit1=1 bit2=1 vtune_v=0.1)
     - extracted core
   * - wake_weakest
     - 382
     - -
     - 382
     - at most 1500 ns
     - slow_hot (bit0=1 bit1=1 bit2=1 vtune_v=0.1)
     - extracted core

.. generated wake end

The wake-up envelope at slow_hot is shown below, with BODY, ON, PRESET and
READY. It comes from the wake bench on the extracted core at slow_hot, code
3 and mid VTUNE, run alone with `signoff sim` and no mismatch samples on
the commit that adds this datasheet, and is drawn by ``make plots``.

.. image:: wake_envelope.png

6 Tuning curves
===============

.. generated band begin

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 17dde25; make datasheet rewrites it.

Each band code's frequency at VTUNE 0.1 V and at VDD - 0.1 V is given below
in MHz, from the tune bench of the sign-off run of commit 17dde25.

.. list-table::
   :header-rows: 1

   * - Code
     - typical
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - 0
     - 2475 to 2581
     - 2494 to 2579
     - 2482 to 2601
     - 2479 to 2575
     - 2466 to 2579
   * - 1
     - 2447 to 2551
     - 2461 to 2546
     - 2458 to 2574
     - 2446 to 2539
     - 2442 to 2553
   * - 2
     - 2419 to 2519
     - 2429 to 2512
     - 2434 to 2547
     - 2413 to 2503
     - 2418 to 2526
   * - 3
     - 2394 to 2491
     - 2393 to 2479
     - 2412 to 2522
     - 2380 to 2470
     - 2396 to 2501
   * - 4
     - 2352 to 2443
     - 2348 to 2422
     - 2374 to 2477
     - 2337 to 2418
     - 2364 to 2463
   * - 5
     - 2328 to 2416
     - 2320 to 2393
     - 2353 to 2453
     - 2308 to 2388
     - 2343 to 2439
   * - 6
     - 2304 to 2390
     - 2293 to 2365
     - 2332 to 2430
     - 2280 to 2358
     - 2322 to 2416
   * - 7
     - 2281 to 2365
     - 2268 to 2337
     - 2312 to 2408
     - 2253 to 2330
     - 2302 to 2394

.. generated band end

The tuning curves are plotted below for typical, slow and fast at seven
VTUNE points from 0 to VDD, from the tune sweep of the characterisation
(make characterise, named in the picture's title) on the extracted core.
Kvco per code, K_body at five corners, supply pushing, temperature drift
and the VTUNE pin's capacitance are given outside sign-off in "hebvco
characterisation for the synthesiser".

.. image:: tune_curves.png

The settled swing and BODY at each of the 16 settings and every corner are
plotted below from the same run. The dashed lines are the limits.

.. image:: tune_swing_body.png

7 Power
=======

The enabled power is the settled mean from VDD and VDDD in the wake bench.
The sequencer runs there in d_cosim, so its own power is not in that
figure. The power-down current is taken from a transient with EN low and
REF running, with the sequencer as synthesised kit cells.

.. generated power begin

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 17dde25; make datasheet rewrites it.

The supply power and the power-down current of the sign-off run of commit
17dde25 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 9 12 9 16 22 14

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Corners
     - View
   * - power_enabled
     - 2.132
     - 2.132
     - 2.132
     - at most 3 mW
     - typical
     - extracted core
   * - power_down
     - 0.4447
     - -
     - 0.4447
     - at most 5 uA
     - fast
     - extracted core

The sequencer's own power is 19.2 uW by the OpenROAD flow's power report
(flow.power_uw) in the sign-off run of commit 17dde25.

.. generated power end

8 Layout
========

The drawn core, hebvco_core, is 150.0 x 140.0 um. It holds every block but
the coil and the sequencer, and its placement and wiring are described in
the hebvco core layout, section 7. The picture below is drawn from the GDS
by ``make pictures``.

.. image:: hebvco_core.png

9 Unmet and pending rows
========================

.. generated misses begin

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 17dde25; make datasheet rewrites it.

The rows that the sign-off run of commit 17dde25 does not meet, or does not
measure, are listed below with the figure nearest to failing and the reason
kept in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 40

   * - Row
     - Limit
     - Figure
     - Status
     - Reason
   * - model_wake
     - at most 15 %
     - 16.29 at slow
     - missed
     - missed at slow, 16.3 % against 15 % (model 488.6 ns, transistors 420.2 ns, signoff sim model at slow on commit a77fba3 with the refit of the body loop; typical 0.7 %). The filtered detector's ceiling creeps for about a microsecond after the release, and the model's single-pole body loop settles to a BODY 2.7 mV above the transistors' 2.0 to 2.2 us level; one attempt recorded in the design note "Model wake-up with the filtered detector"

The pending list also holds the parts and faults below.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Item
     - Reason
   * - hebvco:faults:dnw_diode_reversed
     - the reversed deep n-well diode is forward biased from VDD to the substrate, and ngspice's power-down transient then takes femtosecond steps and times out, which is an error and not a failed row; the slip is not caught

.. generated misses end

10 Model and logic
==================

The real-number SystemVerilog model (doc/model.rst) takes its parameters at
each corner from short runs of the drawn tank and core, and is compared with
the transistors' wake-up at code 4 with VTUNE at VDD - 0.1 V. The model band
bench reads the fitted model's band over every code and VTUNE. The logic
benches run the sequencer's RTL inside the model in Icarus, and the flow
bench takes the sequencer through the stock OpenROAD flow on sky130hd
(doc/sequencer.rst). The figures of this section come from those benches.

.. generated later begin

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 17dde25; make datasheet rewrites it.

The figures of the model, logic and flow benches in the sign-off run of
commit 17dde25 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 9 12 9 16 22 14

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Corners
     - View
   * - model_wake
     - 0.7233
     - 0.7233
     - 16.29
     - at most 15 %
     - all five
     - model against extracted core
   * - logic_bench
     - 0
     - 0
     - 0
     - at most 0
     - typical
     - model
   * - logic_reset
     - 0
     - 0
     - 0
     - at most 0
     - typical
     - model
   * - flow_routing
     - 0
     - 0
     - 0
     - at most 0
     - typical
     - flow
   * - flow_setup
     - 0.284
     - 0.284
     - 0.284
     - at least 0 ns
     - typical
     - flow
   * - flow_hold
     - 0.109
     - 0.109
     - 0.109
     - at least 0 ns
     - typical
     - flow
   * - model_coverage
     - 0
     - 0
     - 0
     - at most 0 MHz
     - all five
     - model

.. generated later end
