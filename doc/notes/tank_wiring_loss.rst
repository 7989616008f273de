Tank wiring loss in the resistance extraction
=============================================

Seen
----

The band testbench on Magic's resistance extraction of vco_tank (bench
configuration bench/tank_rc.toml) gave an Rp 24 to 32 % below that of the
capacitance-only extraction at typical, 506 ohm at code 7 with VTUNE at
0.1 V. The loss was largest with VTUNE at 0.1 V, where the varactor's
capacitance runs through its channel to VTUNE.

Cause
-----

The power in every extracted resistor was summed at resonance, with the
differential probe of the band testbench and the setting's AC point, and
grouped by net and place. At code 0 with VTUNE at 0.1 V the wiring took
32 % of the power fed in, as follows:

- VSS, half of it. The two fixed MIMs are in series across the tank through
  VSS, and their current ran round the 0.8 um met2 ring, about 17 ohm over
  the top side alone. With VTUNE high the varactors' body current took the
  same path.
- TANKP and TANKN, over a third. Most of it was the varactor gate. Each
  4 um finger was fed from one end, and the bar's li strap joined its
  licons to only five stacks, so each finger saw several hundred ohms. The 1 um
  met4 bus to the fixed MIM added the rest.
- VTUNE, an eighth. The varactors' differential channel current ran down
  0.6 um met3 to the track along the lower edge and across, about 10 ohm
  each side.
- The bank, under 1 % at code 0 but 5 % at code 7, mostly in the 0.6 um met3
  tabs and the met2 buses from the switches to the bit 1 and bit 2 plates.

A first continuous strap over the gate bars made the loss larger, because
Magic's resistance extraction drops a licon that has an mcon stacked on it.

Fix
---

The fixed MIMs' bottom plates are joined by an 8 um met5 strap straight
across the bank, and the varactors' VTUNE buses by a 4.7 um met5 strap. The
varactor has a gate bar at both ends of its fingers, two contacts high,
strapped from li to met4 over its whole length with the cuts of each level
alternating between the bar's two halves, and a met4 plate joins both bars
to the fixed MIM. Its body tap is strapped in met1 to the ring. The tank
bus is 3.8 um wide, and each bank bus is covered in met3 out to a 1.6 um
tab. No device size or connection of the schematic changed.

The straps added about 3 % of capacitance at the top of the band, so the
fixed MIM went from 17.5 to 16.85 um, which puts the band back within 2 MHz
of where it was at typical. The outline and pins did not move.

Rp at typical is given below for each setting, from `signoff sim
signoff/vco_tank.toml band --corner typical` (capacitance only) and
`signoff sim bench/tank_rc.toml band --corner typical` (resistance and
capacitance), on the layout before and after the fix. Every figure comes
from an extracted layout. The drop is that of the RC extraction against the
capacitance-only one.

.. list-table::
   :header-rows: 1
   :widths: 10 12 13 13 13 13 13 13

   * - Code
     - VTUNE (V)
     - Before, C (ohm)
     - Before, RC (ohm)
     - Before, drop (%)
     - After, C (ohm)
     - After, RC (ohm)
     - After, drop (%)
   * - 0
     - 0.1
     - 895.3
     - 613.5
     - 31.5
     - 895.3
     - 813.6
     - 9.1
   * - 0
     - 0.7
     - 987.2
     - 722.0
     - 26.9
     - 987.1
     - 944.6
     - 4.3
   * - 1
     - 0.1
     - 860.6
     - 599.9
     - 30.3
     - 860.7
     - 782.7
     - 9.1
   * - 1
     - 0.7
     - 944.1
     - 700.6
     - 25.8
     - 944.2
     - 900.0
     - 4.7
   * - 2
     - 0.1
     - 824.0
     - 580.2
     - 29.6
     - 824.3
     - 747.9
     - 9.3
   * - 2
     - 0.7
     - 899.4
     - 671.1
     - 25.4
     - 899.6
     - 851.3
     - 5.4
   * - 3
     - 0.1
     - 795.7
     - 568.4
     - 28.6
     - 796.1
     - 723.1
     - 9.2
   * - 3
     - 0.7
     - 865.1
     - 653.4
     - 24.5
     - 865.6
     - 817.3
     - 5.6
   * - 4
     - 0.1
     - 760.4
     - 538.8
     - 29.1
     - 760.8
     - 687.0
     - 9.7
   * - 4
     - 0.7
     - 823.0
     - 611.9
     - 25.7
     - 823.5
     - 769.1
     - 6.6
   * - 5
     - 0.1
     - 736.7
     - 529.0
     - 28.2
     - 737.1
     - 666.6
     - 9.6
   * - 5
     - 0.7
     - 794.8
     - 597.8
     - 24.8
     - 795.4
     - 742.1
     - 6.7
   * - 6
     - 0.1
     - 711.2
     - 514.7
     - 27.6
     - 711.9
     - 643.3
     - 9.6
   * - 6
     - 0.7
     - 765.0
     - 578.2
     - 24.4
     - 765.7
     - 712.0
     - 7.0
   * - 7
     - 0.1
     - 691.1
     - 505.8
     - 26.8
     - 691.8
     - 626.1
     - 9.5
   * - 7
     - 0.7
     - 741.4
     - 566.1
     - 23.6
     - 742.3
     - 689.9
     - 7.0

At code 0 with VTUNE at 0.1 V two thirds of the remaining wiring loss is on
the tank nodes, mostly in the varactor gate, which Magic lumps at the middle
of each finger, and the rest is on VTUNE and VSS. At code 7 about half of it
is in the bank, in the switches' li stripes and their buses. Fingers of
2 um would cut the poly part of the gate's loss by about four, by estimate,
but they need nf=32 in the schematic.

In the macro's testbenches the remaining loss is lumped in series with each
side of the coil (vco_feed), because Magic's resistance extraction cannot be
simulated there in time: the tune testbench with the resistance-extracted
tank had not finished after 45 minutes at slow_hot, against 11 minutes with
the capacitance-only one. Referred to the coil, the loss is 0.35 to 0.38 ohm
a side with VTUNE at 0.1 V and 0.16 to 0.27 ohm with VTUNE at VDD - 0.1 V;
0.38 ohm is used, which holds the RC extraction's Rp where the swing is
smallest.
