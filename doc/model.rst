============
hebvco_model
============

1 Description
=============

hebvco_model is a real-number SystemVerilog model of the macro
(``rtl/hebvco_model.sv``). It runs the real sequencer RTL and models the
carrier's frequency from band code, VTUNE and temperature, the swing
envelope from its growth out of noise to its settled level, the body loop,
and the wake-up from EN through ON, PRESET and READY. Icarus runs it on a
fixed step, 10 ps by default (parameter STEP_NS) and 20 ps in the logic
benches. Its parameters are written for one corner at a time by
the model bench's fit (``model/fit.py``) from short transistor runs of the
extracted cells, and reach the model through the include file
``hebvco_model_params.svh``. No parameter comes from a committed table.

2 Ports
=======

The ports are listed below.

===========  =========  ======  ==============================================
Port         Direction  Type    Function
===========  =========  ======  ==============================================
REF          in         logic   32 MHz reference
EN           in         logic   enable
BAND         in         [2:0]   band code (B2, B1, B0)
VTUNE        in         real    tuning voltage, V
TEMPERATURE  in         real    junction temperature, C
ON           out        logic   the sequencer's ON
PRESET       out        logic   the sequencer's PRESET
READY        out        logic   the sequencer's READY
BODY         out        real    body voltage, V
SWING        out        real    differential swing, V peak to peak
FREQUENCY    out        real    carrier frequency, Hz
VDIFF        out        real    carrier, TANKP - TANKN, V
===========  =========  ======  ==============================================

3 Equations
===========

3.1 Frequency
-------------

The tank is tabulated at five VTUNE points (0.1 V to VDD - 0.1 V) for each
of the eight codes, as capacitance and parallel resistance, and interpolated
linearly in VTUNE. The settled frequency is that of the coil with the tank
and the rest of the core::

   f_settled = 1 / (2 pi sqrt(L (C_tank(code, VTUNE) + C_core)))
               (1 + tc (T - T_fit))

L is the coil's 5 nH. C_tank comes from the tank's own resonance,
C_tank = 1 / (L (2 pi f_tank)^2). C_core is what the core adds at the core
run's setting, from its settled frequency. The frequency then moves with
BODY about its settled point::

   f = f_settled (1 + k_f (BODY - BODY_settled))

3.2 Body loop
-------------

BODY is first order in each phase of the sequencer, towards 0 V with the
discharge time constant while ON is low, towards the preset level while
PRESET is high, and towards its settled level with the loop's time
constant once the detector holds it::

   dBODY/dt = (BODY_target - BODY) / tau_phase

3.3 Envelope
------------

The swing follows the van der Pol envelope from the noise-equivalent start
amplitude when ON rises, and rings down with the tank's own time constant
while ON is low::

   dA/dt = sigma A (1 - (A / A_target)^2)
   A_target = A_settled (Rp(code, VTUNE) / Rp_fit) (1 + k_a (BODY - BODY_settled))

The swing of other settings scales with the tank's Rp as in a
current-limited oscillator. That is an approximation: the body loop holds
the swing flatter than Rp across the band.

4 Parameters and their fit
==========================

Each parameter is listed below with the run that it comes from. The tank
runs are AC analyses of the drawn tank with the coil and its feed, at the
corner's temperature and 10 K above it (``bench/model_tank.spice``). The
core run is a 1.6 us transient of the drawn core with the coil at code 4
and VTUNE VDD - 0.1 V, with ON and PRESET from sources: both rise at 10 ns,
PRESET falls at 310 ns, as the sequencer releases it, and ON at 1560 ns
(``bench/model_core.spice``). The run is that long because the detector's
ceiling creeps for about a microsecond after its filter's bypass opens.

=====================  ==========  ============================================
Parameter              Run         Fit
=====================  ==========  ============================================
tank_capacitance_fit   tank        C = 1 / (L (2 pi f)^2) at the frequency where
                                   the impedance turns real
tank_resistance_fit    tank        real part of the impedance there
FREQUENCY_TEMPCO       tank        mean relative change of f per K over the 40
                                   settings, corner and corner + 10 K
CORE_CAPACITANCE       core, tank  1 / (L (2 pi f_settled)^2) - C_tank at the
                                   core run's setting
FIT_RESISTANCE         tank        Rp at the core run's setting
PRESET_BODY            core        mean BODY over the last 40 ns of the preset
PRESET_TAU             core        slope of ln of the remaining step while BODY
                                   charges from 10 % to 90 %
GROWTH_RATE            core        slope of ln A while A is 0.01 % to 10 % of
                                   the preset swing
START_SWING            core        that line taken back to ON
SETTLED_BODY           core        mean BODY over the last 100 ns before ON
                                   falls
LOOP_TAU               core        time constant of an exponential from the
                                   release to SETTLED_BODY (least squares
                                   over tau)
FREQUENCY_BODY_SLOPE   core        cycle frequency against BODY, straight line,
                                   over the grown cycles
SETTLED_SWING          core        cycle swing against BODY, at BODY_settled
SWING_BODY_SLOPE       core        slope of the same line, relative
DISCHARGE_TAU          core        BODY's decay after ON falls
RINGDOWN_TAU           core        ln A's decay after ON falls
=====================  ==========  ============================================

The settled BODY and frequency are taken from a fit that reaches past the
end of the run, because the loop's time constant is about 200 ns at slow.
The fit's own tests (``tests/test_model_fit.py``) run it on a synthetic
record with known parameters.

5 Model bench
=============

The model bench (``python3 -m model.bench``) runs at every corner. It fits
the parameters, runs the model's wake-up in Icarus
(``rtl/hebvco_model_wake_tb.sv``, REF and EN timed as in the wake bench),
runs the transistors' wake-up itself on the wake bench's deck, and measures
both with the wake bench's own measurement (``measure.wake``). It prints
model.wake_error_pct, the difference of the two settling times against the
transistors', and both times.

Both wake-ups run at code 4 with VTUNE at VDD - 0.1 V. The settling time
is set by the carrier's frequency, which must come within 0.1 % of its
settled value. During the preset the frequency sits above its settled
value by the preset's offset from the settled BODY, about 38 ppm per mV. At
code 3 and mid VTUNE that offset lies within 15 % of the 1000 ppm band at
three corners (1110 ppm at typical, 874 at fast, -1066 at fast_cold), so
the settling time jumps between the end of the start-up and the end of the
loop's tail on a few ppm. At code 4 and the top of VTUNE the offset is
clear of the band at every corner.

The core run holds the coil's noise for 1 ns, as the wake bench does, so
the fit and the comparison start from the same noise.

6 Model band bench
==================

The model band bench (``python3 -m model.band``) fits the parameters at its
corner and reads the model's settled frequency and swing at every code and
17 VTUNE points from 0.1 V to VDD - 0.1 V
(``rtl/hebvco_model_band_tb.sv``). It prints the part of 2.38 to 2.50 GHz
that no code reaches (model_band.uncovered_mhz, row model_coverage of the
project's own), the smallest and largest tuning gain over the codes, and the
band's ends. ``make model-sweep`` runs it at the five corners and compares
the model with the tune bench's transistors at the 16 tune settings in
doc/model_sweep.rst, misses included.

7 Results
=========

The model bench's figures from the clean-clone sign-off run of commit
8443e3c are listed below, at code 4 with VTUNE at VDD - 0.1 V.

==========  ==============  ===================  ==========
Corner      Model (ns)      Transistors (ns)     Error (%)
==========  ==============  ===================  ==========
typical     183.9           184.6                0.38
slow        495.2           434.9                13.88
fast        154.9           157.4                1.56
slow_hot    614.2           569.4                7.88
fast_cold   398.2           413.6                3.72
==========  ==============  ===================  ==========

The model band bench in the same run found no uncovered part of 2.38 to
2.50 GHz at any corner. The model's band ran from 2185 to 2633 MHz at
typical, 2189 to 2652 at slow, 2205 to 2636 at fast, 2176 to 2642 at
slow_hot and 2191 to 2617 at fast_cold, and the tuning gain from 208 to
330 MHz/V over the codes and corners.

Against the tune bench's transistors (doc/model_sweep.rst, make
model-sweep on commit 8443e3c) the model is within 0.2 % at the fit point
and lies low at every code with VTUNE at 0.1 V, by up to 2.18 % at
fast_cold. The tank's capacitance is taken from a small-signal AC run,
while in the oscillating core the varactor sees about 0.5 V of swing on
each side, which averages its capacitance over a wide part of its C-V curve
and flattens it most where VTUNE is low. The model leaves that large-signal
flattening out, so 28 of the 80 settings lie more than 1 % from the
transistors there.
