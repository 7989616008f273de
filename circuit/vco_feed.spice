* ==============================================================================
* vco_feed.spice    Coil and the tank wiring above the core
* ==============================================================================
* The core's extraction is capacitance only, so the resistance of the tank's
* drawn wiring is lumped here, in series with each side of the coil:
*
*   routes from the core edge to the coil, 75 um of met4 and met5,
*   6 um wide, estimated                                              0.25
*   core trunk from the coil pin to the tank, 17.97 squares of
*   stacked met4 and met5 at 0.0179 ohm/sq                            0.32
*   bank, varactor and fixed MIM wiring inside vco_tank                0.38
*   total, each side                                                  0.95 ohm
*
* The tank's share comes from Magic's resistance extraction of the drawn tank
* (bench/tank_rc.toml at typical), which gives an Rp 4.3 to 9.7 % below the
* capacitance-only extraction. Referred to the coil, that loss is 0.35 to
* 0.38 ohm a side with VTUNE at 0.1 V and 0.16 to 0.27 ohm at VDD - 0.1 V.
* The larger figure is taken, which is exact where the swing is smallest
* (code 7 at VTUNE 0.1 V) and overstates the loss by up to 4 % of Rp at the
* top of the band.

.include circuit/vco_coil.spice

.subckt vco_feed TANKP TANKN VDD noise_step=50p

Rroute_p    TANKP    COILP    0.95
Rroute_n    TANKN    COILN    0.95
xcoil       COILP COILN VDD                    vco_coil  noise_step={noise_step}

.ends vco_feed
