<!-- Written by scripts/results_table.py from signoff's values.csv; do not edit. -->

| Row | Limit | View | typical | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| wake_typical | at most 1500 ns | extracted | 308.2 | - | - | - | - |
| wake_corners | at most 1500 ns | extracted | 308.2 | 536.7 | 221.5 | 603.7 | 359.2 |
| wake_mismatch | at most 1500 ns | extracted | 225.5 to 335.5 | - | - | - | - |
| ready_time | 47 to 48.1 REF periods | extracted | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_swing | at most 10 % | extracted | 0.003268 | 0.009766 | 0.002167 | 0.115 | 0.002138 |
| ready_frequency | at most 1000 ppm | extracted | 13.75 | 15.61 | 9.274 | 108.7 | 4.93 |
| startup | at most 1500 ns | extracted | 58.82 | 79.78 | 56.65 | 105.9 | 54.7 |
| startup_mismatch | at most 1500 ns | extracted | 58.07 to 58.45 | - | - | - | - |
| loop_stability | at most 2 % | extracted | 0.0229 | 0.03347 | 0.03279 | 0.03633 | 0.03109 |
| tuning_coverage | at most 0 MHz | extracted | 0 | 0 | 0 | 0 | 0 |
| swing | 0.9 to 2.8 V | extracted | 1.842 to 2.084 | 1.308 to 1.605 | 2.056 to 2.326 | 1.114 to 1.409 | 2.531 to 2.75 |
| drain_peak | at most 1.8 V | extracted | 1.251 to 1.305 | 1.028 to 1.098 | 1.391 to 1.454 | 0.984 to 1.054 | 1.523 to 1.57 |
| drain_peak_wake | at most 1.8 V | extracted | 1.266 | 1.055 | 1.41 | 1.006 | 1.54 |
| body_voltage | at most 0.4 V | extracted | 0.3514 | 0.3362 | 0.3832 | 0.3596 | 0.3611 |
| body_band | at most 0.4 V | extracted | 0.333 to 0.3463 | 0.329 to 0.3344 | 0.359 to 0.3764 | 0.3506 to 0.3593 | 0.2956 to 0.3202 |
| body_current | at most 1 uA | extracted | -0.03836 to -0.03483 | -0.06302 to -0.05809 | -0.02184 to -0.01901 | 0.01223 to 0.0126 | -0.0373 to -0.03332 |
| power_enabled | at most 3 mW | extracted | 2.132 | - | - | - | - |
| power_down | at most 5 uA | extracted | - | - | 0.4447 | - | - |
| model_wake | at most 15 % | model | 0.7233 | 16.29 | 1.521 | 8.2 | 3.079 |
| logic_bench | at most 0 | model | 0 | - | - | - | - |
| logic_reset | at most 0 | model | 0 | - | - | - | - |
| flow_routing | at most 0 | flow | 0 | - | - | - | - |
| flow_setup | at least 0 ns | flow | 0.284 | - | - | - | - |
| flow_hold | at least 0 ns | flow | 0.109 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | extracted | -117.8 | - | - | - | - |
| band_overlap | at least 20 % (stretch) | extracted | 53.57 | 39.42 | 62.91 | 46.95 | 67.51 |
| wake_weakest_start | at most 290 ns | extracted | - | - | - | 122.3 | - |
| wake_weakest | at most 1500 ns | extracted | - | - | - | 382 | - |
| wake_settled_drift | at most 100 ppm | extracted | - | 5.761 | - | 18.17 | 1.141 |
| phase_noise_total | at most -112 dBc/Hz | extracted | -114.7 | - | - | - | - |
| phase_noise_total_hot | at most -112 dBc/Hz (stretch) | extracted | - | - | - | -113.1 | - |
| swing_weakest_mismatch | 0.9 to 2.8 V | extracted | - | - | - | 1.158 to 1.169 | - |
| swing_largest_mismatch | 0.9 to 2.8 V | extracted | - | - | - | - | 2.751 to 2.759 |
| model_coverage | at most 0 MHz | model | 0 | 0 | 0 | 0 | 0 |
| band_margin | at least 30 MHz | extracted | 80.77 | 79.12 | 67.68 | 74.87 | 77.52 |
| body_ceiling_mismatch | at most 0.4 V | extracted | - | 0.3135 to 0.325 | - | - | - |
