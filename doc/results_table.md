<!-- Written by scripts/results_table.py from signoff's values.csv; do not edit. -->

| Row | Limit | View | typical | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| wake_typical | at most 1500 ns | extracted | 315.1 | - | - | - | - |
| wake_typical | at most 1500 ns | schematic | 126.3 | - | - | - | - |
| wake_corners | at most 1500 ns | extracted | 315.1 | 504.5 | 141.1 | 519.8 | 311 |
| wake_corners | at most 1500 ns | schematic | 126.3 | 507.6 | 107.6 | 550.1 | 334.7 |
| wake_mismatch | at most 1500 ns | extracted | 134.3 to 339.6 | - | - | - | - |
| ready_time | 47 to 48.1 REF periods | extracted | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_time | 47 to 48.1 REF periods | schematic | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_swing | at most 10 % | extracted | 0.004107 | 0.04834 | 0.003553 | 0.04024 | 0.00366 |
| ready_swing | at most 10 % | schematic | 0.004298 | 0.008912 | 0.004271 | 0.008373 | 0.004885 |
| ready_frequency | at most 1000 ppm | extracted | 6.347 | 49.46 | 6.922 | 26.3 | 14.9 |
| ready_frequency | at most 1000 ppm | schematic | 8.883 | 16.89 | 7.41 | 9.262 | 4.966 |
| startup | at most 1500 ns | extracted | 59.41 | 77.68 | 56.4 | 89.49 | 54.42 |
| startup | at most 1500 ns | schematic | 57.05 | 66.82 | 55.43 | 71.19 | 53.97 |
| startup_mismatch | at most 1500 ns | extracted | 58.27 to 59.46 | - | - | - | - |
| loop_stability | at most 2 % | extracted | 0.05869 | 0.06532 | 0.06061 | 0.06894 | 0.04787 |
| loop_stability | at most 2 % | schematic | 0.06734 | 0.05303 | 0.04574 | 0.06836 | 0.03641 |
| tuning_coverage | at most 0 MHz | extracted | 0 | 0 | 0 | 0 | 0 |
| tuning_coverage | at most 0 MHz | schematic | 0 | 0 | 2.688 | 0 | 0 |
| swing | 0.9 to 2.8 V | extracted | 1.8 to 2.018 | 1.207 to 1.582 | 2.019 to 2.265 | 0.9834 to 1.394 | 2.499 to 2.698 |
| swing | 0.9 to 2.8 V | schematic | 1.974 to 2.199 | 1.412 to 1.762 | 2.203 to 2.437 | 1.188 to 1.584 | 2.692 to 2.869 |
| drain_peak | at most 1.8 V | extracted | 1.24 to 1.289 | 1.009 to 1.093 | 1.38 to 1.437 | 0.9562 to 1.05 | 1.512 to 1.553 |
| drain_peak | at most 1.8 V | schematic | 1.292 to 1.342 | 1.065 to 1.142 | 1.433 to 1.485 | 1.008 to 1.099 | 1.57 to 1.61 |
| drain_peak_wake | at most 1.8 V | extracted | 1.252 | 1.033 | 1.397 | 0.9825 | 1.526 |
| drain_peak_wake | at most 1.8 V | schematic | 1.303 | 1.084 | 1.453 | 1.036 | 1.588 |
| body_voltage | at most 0.4 V | extracted | 0.3579 | 0.341 | 0.3879 | 0.3644 | 0.3688 |
| body_voltage | at most 0.4 V | schematic | 0.3485 | 0.3403 | 0.3795 | 0.3658 | 0.3744 |
| body_band | at most 0.4 V | extracted | 0.3347 to 0.3516 | 0.3304 to 0.3391 | 0.36 to 0.38 | 0.3584 to 0.3633 | 0.2992 to 0.3275 |
| body_band | at most 0.4 V | schematic | 0.3172 to 0.3419 | 0.3168 to 0.3374 | 0.3461 to 0.3696 | 0.3523 to 0.3628 | 0.2787 to 0.3078 |
| body_current | at most 1 uA | extracted | -0.03836 to -0.03483 | -0.06302 to -0.05809 | -0.02184 to -0.01901 | 0.01223 to 0.0126 | -0.0373 to -0.03332 |
| body_current | at most 1 uA | schematic | -0.04532 to -0.04241 | -0.09358 to -0.08878 | -0.02555 to -0.02338 | 0.002671 to 0.004144 | -0.04253 to -0.03947 |
| power_enabled | at most 3 mW | extracted | 2.124 | - | - | - | - |
| power_enabled | at most 3 mW | schematic | 2.126 | - | - | - | - |
| power_down | at most 5 uA | extracted | - | - | 0.443 | - | - |
| power_down | at most 5 uA | schematic | - | - | 0.4428 | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | extracted | -118 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | schematic | -117.7 | - | - | - | - |
| band_overlap | at least 20 % (stretch) | extracted | 33.93 | 14.93 | 46.69 | 25.81 | 51.29 |
| band_overlap | at least 20 % (stretch) | schematic | 36.82 | 13.35 | 49.16 | 20.97 | 53.2 |
| wake_weakest_start | at most 290 ns | extracted | - | - | - | 106.3 | - |
| wake_weakest_start | at most 290 ns | schematic | - | - | - | 80.97 | - |
| wake_weakest | at most 1500 ns | extracted | - | - | - | 116.2 | - |
| wake_weakest | at most 1500 ns | schematic | - | - | - | 404.6 | - |
| body_ceiling_mismatch | at most 0.4 V | extracted | - | 0.318 to 0.3533 | - | - | - |
