* ==============================================================================
* vco_feed.spice    Coil and the tank wiring above the core
* ==============================================================================
* The core's extraction is capacitance only, so the resistance of the tank's
* drawn wiring is lumped here, in series with each side of the coil:
*
*   routes from the core edge to the coil, 75 um of met4 and met5,
*   6 um wide, estimated                                              0.25
*   bank, varactor and fixed MIM wiring inside vco_tank                1.30
*   total, each side                                                  1.55 ohm
*
* The tank's share comes from Magic's resistance extraction of the drawn tank
* (bench/tank_rc.toml at typical), which lowers Rp by 24 to 32 % against the
* capacitance-only extraction. 1.30 ohm a side in series with the coil gives
* the same Rp within -3.5 to +6.6 % at all 16 settings, and within 0.5 % at
* the two that bound the swing (code 7 at VTUNE 0.1 V, code 0 at VDD - 0.1 V).

.include circuit/vco_coil.spice

.subckt vco_feed TANKP TANKN VDD noise_step=50p

Rroute_p    TANKP    COILP    1.55
Rroute_n    TANKN    COILN    1.55
xcoil       COILP COILN VDD                    vco_coil  noise_step={noise_step}

.ends vco_feed
