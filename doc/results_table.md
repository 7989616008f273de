<!-- Written by scripts/results_table.py from signoff's values.csv; do not edit. -->

| Row | Limit | View | typical | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| wake_typical | at most 1500 ns | extracted | 314.4 | - | - | - | - |
| wake_typical | at most 1500 ns | schematic | 125.3 | - | - | - | - |
| wake_corners | at most 1500 ns | extracted | 314.4 | 510.6 | 139.5 | 523.7 | 312.4 |
| wake_corners | at most 1500 ns | schematic | 125.3 | 514.4 | 107.7 | 554.2 | 335.3 |
| wake_mismatch | at most 1500 ns | extracted | 135.2 to 340.2 | - | - | - | - |
| ready_time | 47 to 48.1 REF periods | extracted | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_time | 47 to 48.1 REF periods | schematic | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_swing | at most 10 % | extracted | 0.002129 | 0.03902 | 0.003389 | 0.03975 | 0.001919 |
| ready_swing | at most 10 % | schematic | 0.002287 | 0.01176 | 0.009376 | 0.005731 | 0.003007 |
| ready_frequency | at most 1000 ppm | extracted | 6.202 | 39.05 | 10.23 | 23.18 | 6.165 |
| ready_frequency | at most 1000 ppm | schematic | 5.86 | 24.19 | 11.44 | 11.41 | 8.597 |
| startup | at most 1500 ns | extracted | 59.46 | 78.09 | 56.83 | 89.45 | 54.84 |
| startup | at most 1500 ns | schematic | 58.76 | 69.45 | 56.66 | 73.82 | 54.45 |
| startup_mismatch | at most 1500 ns | extracted | 58.54 to 59.37 | - | - | - | - |
| loop_stability | at most 2 % | extracted | 0.03054 | 0.03561 | 0.03352 | 0.02323 | 0.0255 |
| loop_stability | at most 2 % | schematic | 0.02794 | 0.03952 | 0.02822 | 0.03126 | 0.03891 |
| tuning_coverage | at most 0 MHz | extracted | 0 | 0 | 0 | 0 | 0 |
| tuning_coverage | at most 0 MHz | schematic | 0 | 0 | 2.688 | 0 | 0 |
| swing | 0.9 to 2.8 V | extracted | 1.8 to 2.018 | 1.207 to 1.582 | 2.019 to 2.265 | 0.9834 to 1.394 | 2.499 to 2.698 |
| swing | 0.9 to 2.8 V | schematic | 1.974 to 2.199 | 1.412 to 1.762 | 2.203 to 2.437 | 1.188 to 1.584 | 2.692 to 2.869 |
| drain_peak | at most 1.8 V | extracted | 1.24 to 1.289 | 1.009 to 1.093 | 1.38 to 1.437 | 0.9562 to 1.05 | 1.512 to 1.553 |
| drain_peak | at most 1.8 V | schematic | 1.292 to 1.342 | 1.065 to 1.142 | 1.433 to 1.485 | 1.008 to 1.099 | 1.57 to 1.61 |
| drain_peak_wake | at most 1.8 V | extracted | 1.253 | 1.034 | 1.398 | 0.9835 | 1.527 |
| drain_peak_wake | at most 1.8 V | schematic | 1.304 | 1.085 | 1.454 | 1.037 | 1.588 |
| body_voltage | at most 0.4 V | extracted | 0.3579 | 0.3419 | 0.3878 | 0.365 | 0.3689 |
| body_voltage | at most 0.4 V | schematic | 0.3483 | 0.3416 | 0.3795 | 0.3665 | 0.3745 |
| body_band | at most 0.4 V | extracted | 0.3347 to 0.3516 | 0.3304 to 0.3391 | 0.36 to 0.38 | 0.3584 to 0.3633 | 0.2992 to 0.3275 |
| body_band | at most 0.4 V | schematic | 0.3172 to 0.3419 | 0.3168 to 0.3374 | 0.3461 to 0.3696 | 0.3523 to 0.3628 | 0.2787 to 0.3078 |
| body_current | at most 1 uA | extracted | -0.03836 to -0.03483 | -0.06302 to -0.05809 | -0.02184 to -0.01901 | 0.01223 to 0.0126 | -0.0373 to -0.03332 |
| body_current | at most 1 uA | schematic | -0.04532 to -0.04241 | -0.09358 to -0.08878 | -0.02555 to -0.02338 | 0.002671 to 0.004144 | -0.04253 to -0.03947 |
| power_enabled | at most 3 mW | extracted | 2.124 | - | - | - | - |
| power_enabled | at most 3 mW | schematic | 2.126 | - | - | - | - |
| power_down | at most 5 uA | extracted | - | - | 0.4437 | - | - |
| power_down | at most 5 uA | schematic | - | - | 0.4428 | - | - |
| model_wake | at most 15 % | model | 2.353 | 4.063 | 1.289 | 1.017 | 0.5236 |
| logic_bench | at most 0 | model | 0 | - | - | - | - |
| logic_reset | at most 0 | model | 0 | - | - | - | - |
| flow_routing | at most 0 | flow | 0 | - | - | - | - |
| flow_setup | at least 0 ns | flow | 0.284 | - | - | - | - |
| flow_hold | at least 0 ns | flow | 0.109 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | extracted | -118.6 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | schematic | -118.2 | - | - | - | - |
| band_overlap | at least 20 % (stretch) | extracted | 33.93 | 14.93 | 46.69 | 25.81 | 51.29 |
| band_overlap | at least 20 % (stretch) | schematic | 36.82 | 13.35 | 49.16 | 20.97 | 53.2 |
| wake_weakest_start | at most 290 ns | extracted | - | - | - | 105.9 | - |
| wake_weakest_start | at most 290 ns | schematic | - | - | - | 83.87 | - |
| wake_weakest | at most 1500 ns | extracted | - | - | - | 115.8 | - |
| wake_weakest | at most 1500 ns | schematic | - | - | - | 412.4 | - |
| model_coverage | at most 0 MHz | model | 0 | 0 | 0 | 0 | 0 |
| body_ceiling_mismatch | at most 0.4 V | extracted | - | 0.3188 to 0.3539 | - | - | - |
