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
     - wake when high, power-down when low. It must be low until VDDD is
       within its range, and the schedule starts at its rising edge.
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

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 8443e3c; make datasheet rewrites it.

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

The band ends are also judged at six crossings of these ranges that the
five corners leave out (section 6).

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

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 8443e3c; make datasheet rewrites it.

The table below gives each row of the specification and of the project's own
that is not a wake-up, power, model or logic figure, from the sign-off run
of commit 8443e3c. Min and Max run over every corner, setting and sample of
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
     - 0.02524
     - 0.02524
     - 0.03971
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
     - 0.996
     - 1.781 to 2.064
     - 2.728
     - 0.9 to 2.8 V
     - all five
     - extracted core
   * - drain_peak
     - 0.9624
     - 1.244 to 1.303
     - 1.563
     - at most 1.8 V
     - all five
     - extracted core
   * - drain_peak_wake
     - 0.9995
     - 1.266
     - 1.541
     - at most 1.8 V
     - all five
     - extracted core
   * - body_voltage
     - 0.3377
     - 0.3567
     - 0.3883
     - at most 0.4 V
     - all five
     - extracted core
   * - body_band
     - 0.2994
     - 0.3335 to 0.3522
     - 0.3808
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
     - -117.6
     - -117.6
     - -117.6
     - at most -112 dBc/Hz (stretch)
     - typical
     - extracted core and leaves
   * - band_overlap
     - 50.11
     - 60.94
     - 71.29
     - at least 20 % (stretch)
     - all five
     - extracted core
   * - wake_settled_drift
     - 2.461
     - -
     - 17.15
     - at most 100 ppm
     - slow, slow_hot, fast_cold
     - extracted core
   * - phase_noise_total
     - -114.4
     - -114.4
     - -114.4
     - at most -112 dBc/Hz
     - typical
     - extracted core and leaves
   * - phase_noise_total_hot
     - -112.8
     - -
     - -112.8
     - at most -112 dBc/Hz (stretch)
     - slow_hot
     - extracted core and leaves
   * - swing_weakest_mismatch
     - 0.9855
     - -
     - 1.001
     - 0.9 to 2.8 V
     - slow_hot, 8 samples (bit0=1 bit1=1 bit2=1 vtune_v=0.1)
     - extracted core
   * - swing_largest_mismatch
     - 2.728
     - -
     - 2.737
     - 0.9 to 2.8 V
     - fast_cold, 8 samples (bit0=0 bit1=0 bit2=1 vtune_v=0.78)
     - extracted core
   * - band_margin
     - 118.9
     - 134.5
     - 145.4
     - at least 30 MHz
     - all five
     - extracted core
   * - body_ceiling_mismatch
     - 0.3196
     - -
     - 0.3326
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

The figures below are from the clean-clone sign-off run of commit 8443e3c,
on the extracted core.

=================================  ==========  ==========
Figure                             typical     slow_hot
=================================  ==========  ==========
BODY settled (V)                   0.349       0.349
K_body (MHz/V)                     -106.1      -97.8
BODY noise at 100 kHz (nV/√Hz)     72.4        133.0
BODY noise at 1 MHz (nV/√Hz)       18.3        18.5
BODY noise at 3 MHz (nV/√Hz)       6.4         5.9
Body term at 100 kHz (dBc/Hz)      -85.3       -80.7
Body term at 1 MHz (dBc/Hz)        -117.2      -117.9
Leeson term at 1 MHz (dBc/Hz)      -117.6      -114.5
Total at 1 MHz (dBc/Hz)            -114.4      -112.8
=================================  ==========  ==========

The body term at 1 MHz is set by the ceiling's output device XPO and the
diode XMD. Below about 100 kHz the body path dominates, so a synthesiser
loop of a few hundred kHz bandwidth is expected to suppress it. The goal of
-115 dBc/Hz at typical is missed by 0.6 dB.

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

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 8443e3c; make datasheet rewrites it.

The wake-up figures of the sign-off run of commit 8443e3c are listed below,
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
     - 333.2
     - 333.2
     - 333.2
     - at most 1500 ns
     - typical
     - extracted core
   * - wake_corners
     - 308.5
     - 333.2
     - 602.4
     - at most 1500 ns
     - all five
     - extracted core
   * - wake_mismatch
     - 315.7
     - 315.7 to 351.1
     - 351.1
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
     - 0.001338
     - 0.001458
     - 0.1413
     - at most 10 %
     - all five
     - extracted core
   * - ready_frequency
     - 4.153
     - 6.05
     - 111.1
     - at most 1000 ppm
     - all five
     - extracted core
   * - startup
     - 54.72
     - 58.81
     - 116.4
     - at most 1500 ns
     - all five
     - extracted core
   * - startup_mismatch
     - 58.06
     - 58.06 to 58.75
     - 58.75
     - at most 1500 ns
     - typical, 8 samples
     - extracted core
   * - wake_weakest_start
     - 156.2
     - -
     - 156.2
     - at most 290 ns
     - slow_hot (bit0=1 bit1=1 bit2=1 vtune_v=0.1)
     - extracted core
   * - wake_weakest
     - 166.2
     - -
     - 166.2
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

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 8443e3c; make datasheet rewrites it.

Each band code's frequency at VTUNE 0.1 V and at VDD - 0.1 V is given below
in MHz, from the tune bench of the sign-off run of commit 8443e3c.

.. list-table::
   :header-rows: 1

   * - Code
     - typical
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - 0
     - 2476 to 2635
     - 2515 to 2645
     - 2466 to 2642
     - 2495 to 2641
     - 2452 to 2619
   * - 1
     - 2436 to 2589
     - 2467 to 2595
     - 2433 to 2603
     - 2447 to 2588
     - 2418 to 2580
   * - 2
     - 2397 to 2544
     - 2421 to 2545
     - 2399 to 2563
     - 2399 to 2536
     - 2385 to 2540
   * - 3
     - 2362 to 2503
     - 2371 to 2498
     - 2369 to 2527
     - 2353 to 2488
     - 2355 to 2505
   * - 4
     - 2311 to 2441
     - 2316 to 2426
     - 2324 to 2470
     - 2301 to 2421
     - 2315 to 2455
   * - 5
     - 2278 to 2404
     - 2277 to 2384
     - 2295 to 2437
     - 2261 to 2379
     - 2287 to 2421
   * - 6
     - 2247 to 2368
     - 2240 to 2344
     - 2267 to 2404
     - 2222 to 2337
     - 2259 to 2389
   * - 7
     - 2217 to 2334
     - 2205 to 2306
     - 2241 to 2374
     - 2186 to 2297
     - 2233 to 2359

.. generated band end

The five corners pair slow transistors with high MIM capacitance and fast
ones with low, so the band's two shifts cancel there. Where the crossings
join them the other way, the band ends are judged by the row band_crossings
(at most 0 MHz of 2.38 to 2.50 GHz outside code 7 at VTUNE 0.1 V and code 0
at VDD - 0.1 V) on the band_ends bench, which runs the oscillating
extracted core. Its figures in the clean-clone sign-off run of commit
8443e3c are given below in MHz.

.. list-table::
   :header-rows: 1
   :widths: 24 40 18 18

   * - Crossing
     - Corner
     - Code 7, VTUNE 0.1 V
     - Code 0, VTUNE VDD - 0.1 V
   * - fast_passives_high
     - ff, 0.88 V, 70 C, passives high, VDDD 1.95 V
     - 2115.1
     - 2545.0
   * - fast_passives_high_cold
     - ff, 0.88 V, 0 C, passives high, VDDD 1.95 V
     - 2106.3
     - 2522.2
   * - slow_passives_low
     - ss, 0.72 V, 0 C, passives low, VDDD 1.60 V
     - 2352.1
     - 2745.6
   * - slow_passives_low_hot
     - ss, 0.72 V, 70 C, passives low, VDDD 1.60 V
     - 2334.8
     - 2745.3
   * - fast_low_hot
     - ff, 0.72 V, 70 C, passives low, VDDD 1.60 V
     - 2303.0
     - 2706.8
   * - slow_high_hot
     - ss, 0.88 V, 70 C, passives high, VDDD 1.95 V
     - 2138.7
     - 2575.4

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

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 8443e3c; make datasheet rewrites it.

The supply power and the power-down current of the sign-off run of commit
8443e3c are listed below.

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
     - 2.138
     - 2.138
     - 2.138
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
(flow.power_uw) in the sign-off run of commit 8443e3c.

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

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 8443e3c; make datasheet rewrites it.

Every row of the sign-off run of commit 8443e3c is met.

The pending list holds the parts and faults below.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Item
     - Reason
   * - hebvco:faults:dnw_diode_reversed
     - the reversed deep n-well diode is forward biased from VDD to the substrate, and ngspice's power-down transient then takes femtosecond steps and times out, which is an error and not a failed row; the slip is not caught
   * - cpu_budget
     - the bench runs of the clean-clone sign-off run of commit 8443e3c took 227.8 CPU minutes against 200 (make cpu-minutes); the wake bench's 14 runs (65.0), the tune bench (54.1), the detector bench's 24 mismatch runs (34.0) and the model bench (31.8) are the largest, and the six band_ends runs of the crossings configuration add 10.2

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

.. Written by scripts/datasheet_tables.py from the sign-off run of commit 8443e3c; make datasheet rewrites it.

The figures of the model, logic and flow benches in the sign-off run of
commit 8443e3c are listed below.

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
     - 0.3843
     - 0.3843
     - 13.88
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
