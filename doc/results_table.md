<!-- Written by scripts/results_table.py from signoff's values.csv; do not edit. -->

| Row | Limit | View | typical | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| wake_typical | at most 1500 ns | extracted | 333.2 | - | - | - | - |
| wake_typical | at most 1500 ns | schematic | 219.6 | - | - | - | - |
| wake_corners | at most 1500 ns | extracted | 333.2 | 559.8 | 308.5 | 602.4 | 316.9 |
| wake_corners | at most 1500 ns | schematic | 219.6 | 640.7 | 177 | 751.2 | 395.1 |
| wake_mismatch | at most 1500 ns | extracted | 315.7 to 351.1 | - | - | - | - |
| ready_time | 47 to 48.1 REF periods | extracted | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_time | 47 to 48.1 REF periods | schematic | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_swing | at most 10 % | extracted | 0.001458 | 0.01614 | 0.003329 | 0.1413 | 0.001338 |
| ready_swing | at most 10 % | schematic | 0.003962 | 0.03058 | 0.002149 | 0.07455 | 0.005027 |
| ready_frequency | at most 1000 ppm | extracted | 6.05 | 21.66 | 16.12 | 111.1 | 4.153 |
| ready_frequency | at most 1000 ppm | schematic | 18.32 | 78.24 | 10.82 | 138.1 | 4.68 |
| startup | at most 1500 ns | extracted | 58.81 | 86.86 | 56.69 | 116.4 | 54.72 |
| startup | at most 1500 ns | schematic | 58.5 | 70.84 | 56.53 | 77.1 | 54.73 |
| startup_mismatch | at most 1500 ns | extracted | 58.06 to 58.75 | - | - | - | - |
| loop_stability | at most 2 % | extracted | 0.02524 | 0.03434 | 0.0334 | 0.03971 | 0.02571 |
| loop_stability | at most 2 % | schematic | 0.039 | 0.03863 | 0.03357 | 0.0324 | 0.04473 |
| tuning_coverage | at most 0 MHz | extracted | 0 | 0 | 0 | 0 | 0 |
| swing | 0.9 to 2.8 V | extracted | 1.781 to 2.064 | 1.199 to 1.647 | 1.996 to 2.299 | 0.996 to 1.463 | 2.477 to 2.728 |
| drain_peak | at most 1.8 V | extracted | 1.244 to 1.303 | 1.009 to 1.11 | 1.38 to 1.448 | 0.9624 to 1.067 | 1.519 to 1.563 |
| drain_peak_wake | at most 1.8 V | extracted | 1.266 | 1.051 | 1.409 | 0.9995 | 1.541 |
| drain_peak_wake | at most 1.8 V | schematic | 1.318 | 1.101 | 1.467 | 1.051 | 1.604 |
| body_voltage | at most 0.4 V | extracted | 0.3567 | 0.3377 | 0.3883 | 0.3597 | 0.3612 |
| body_voltage | at most 0.4 V | schematic | 0.3454 | 0.3356 | 0.3768 | 0.3629 | 0.3628 |
| body_band | at most 0.4 V | extracted | 0.3335 to 0.3522 | 0.3281 to 0.3339 | 0.3627 to 0.3808 | 0.3496 to 0.3588 | 0.2994 to 0.3277 |
| body_current | at most 1 uA | extracted | -0.03836 to -0.03483 | -0.06302 to -0.05809 | -0.02184 to -0.01901 | 0.01223 to 0.0126 | -0.0373 to -0.03332 |
| body_current | at most 1 uA | schematic | -0.04532 to -0.04241 | -0.09358 to -0.08878 | -0.02555 to -0.02338 | 0.002671 to 0.004144 | -0.04253 to -0.03947 |
| power_enabled | at most 3 mW | extracted | 2.138 | - | - | - | - |
| power_enabled | at most 3 mW | schematic | 2.138 | - | - | - | - |
| power_down | at most 5 uA | extracted | - | - | 0.4447 | - | - |
| power_down | at most 5 uA | schematic | - | - | 0.4442 | - | - |
| model_wake | at most 15 % | model | 0.3843 | 13.88 | 1.562 | 7.876 | 3.721 |
| logic_bench | at most 0 | model | 0 | - | - | - | - |
| logic_reset | at most 0 | model | 0 | - | - | - | - |
| flow_routing | at most 0 | flow | 0 | - | - | - | - |
| flow_setup | at least 0 ns | flow | 0.284 | - | - | - | - |
| flow_hold | at least 0 ns | flow | 0.109 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | extracted | -117.6 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | schematic | -117.4 | - | - | - | - |
| band_overlap | at least 20 % (stretch) | extracted | 60.94 | 50.11 | 68.95 | 56.67 | 71.29 |
| wake_weakest_start | at most 290 ns | extracted | - | - | - | 156.2 | - |
| wake_weakest_start | at most 290 ns | schematic | - | - | - | 110.6 | - |
| wake_weakest | at most 1500 ns | extracted | - | - | - | 166.2 | - |
| wake_weakest | at most 1500 ns | schematic | - | - | - | 450 | - |
| wake_settled_drift | at most 100 ppm | extracted | - | 6.447 | - | 17.15 | 2.461 |
| wake_settled_drift | at most 100 ppm | schematic | - | 8.795 | - | 16.03 | 5.515 |
| phase_noise_total | at most -112 dBc/Hz | extracted | -114.4 | - | - | - | - |
| phase_noise_total | at most -112 dBc/Hz | schematic | -113.4 | - | - | - | - |
| phase_noise_total_hot | at most -112 dBc/Hz (stretch) | extracted | - | - | - | -112.8 | - |
| phase_noise_total_hot | at most -112 dBc/Hz (stretch) | schematic | - | - | - | -111.5 | - |
| swing_weakest_mismatch | 0.9 to 2.8 V | extracted | - | - | - | 0.9855 to 1.001 | - |
| swing_largest_mismatch | 0.9 to 2.8 V | extracted | - | - | - | - | 2.728 to 2.737 |
| model_coverage | at most 0 MHz | model | 0 | 0 | 0 | 0 | 0 |
| band_margin | at least 30 MHz | extracted | 134.5 | 145.4 | 139 | 140.8 | 118.9 |
| body_ceiling_mismatch | at most 0.4 V | extracted | - | 0.3196 to 0.3326 | - | - | - |
