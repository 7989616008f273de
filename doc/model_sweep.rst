..
   Written by scripts/model_sweep.py (make model-sweep); do not edit.

Model frequency against the transistors
=======================================

The model's settled frequency at the 16 tune settings (code 0 to 7, VTUNE
0.1 V and VDD - 0.1 V) is compared here with the tune bench's transistor
frequency at every corner. The model figures come from make model-sweep on commit 17dde25, the
transistor figures from the sign-off run of commit 17dde25. A setting whose model frequency
differs by more than 1 % is marked as a miss.

typical
-------

The largest error at typical is 1.45 %.

.. list-table::
   :header-rows: 1

   * - Code
     - VTUNE end
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
     - Result
   * - 0
     - hi
     - 2580.8
     - 2573.4
     - -0.29
     - within
   * - 0
     - lo
     - 2474.9
     - 2442.6
     - -1.30
     - miss
   * - 1
     - hi
     - 2550.5
     - 2540.3
     - -0.40
     - within
   * - 1
     - lo
     - 2447.2
     - 2414.2
     - -1.35
     - miss
   * - 2
     - hi
     - 2519.4
     - 2506.9
     - -0.50
     - within
   * - 2
     - lo
     - 2419.4
     - 2385.4
     - -1.41
     - miss
   * - 3
     - hi
     - 2490.7
     - 2476.6
     - -0.57
     - within
   * - 3
     - lo
     - 2394.0
     - 2359.2
     - -1.45
     - miss
   * - 4
     - hi
     - 2442.8
     - 2443.7
     - +0.04
     - within
   * - 4
     - lo
     - 2351.7
     - 2330.7
     - -0.89
     - within
   * - 5
     - hi
     - 2416.3
     - 2415.3
     - -0.04
     - within
   * - 5
     - lo
     - 2327.7
     - 2305.9
     - -0.94
     - within
   * - 6
     - hi
     - 2390.2
     - 2386.9
     - -0.14
     - within
   * - 6
     - lo
     - 2303.9
     - 2281.1
     - -0.99
     - within
   * - 7
     - hi
     - 2365.5
     - 2360.6
     - -0.21
     - within
   * - 7
     - lo
     - 2281.3
     - 2258.1
     - -1.02
     - miss

slow
----

The largest error at slow is 1.04 %.

.. list-table::
   :header-rows: 1

   * - Code
     - VTUNE end
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
     - Result
   * - 0
     - hi
     - 2579.1
     - 2577.1
     - -0.08
     - within
   * - 0
     - lo
     - 2493.9
     - 2473.4
     - -0.82
     - within
   * - 1
     - hi
     - 2545.6
     - 2538.1
     - -0.30
     - within
   * - 1
     - lo
     - 2460.5
     - 2438.7
     - -0.89
     - within
   * - 2
     - hi
     - 2511.5
     - 2499.1
     - -0.50
     - within
   * - 2
     - lo
     - 2429.2
     - 2404.0
     - -1.04
     - miss
   * - 3
     - hi
     - 2479.2
     - 2463.7
     - -0.63
     - within
   * - 3
     - lo
     - 2393.0
     - 2372.4
     - -0.86
     - within
   * - 4
     - hi
     - 2422.4
     - 2426.0
     - +0.15
     - within
   * - 4
     - lo
     - 2347.9
     - 2338.6
     - -0.40
     - within
   * - 5
     - hi
     - 2392.9
     - 2393.2
     - +0.02
     - within
   * - 5
     - lo
     - 2320.0
     - 2309.2
     - -0.46
     - within
   * - 6
     - hi
     - 2365.0
     - 2360.8
     - -0.18
     - within
   * - 6
     - lo
     - 2293.4
     - 2280.0
     - -0.58
     - within
   * - 7
     - hi
     - 2337.2
     - 2330.9
     - -0.27
     - within
   * - 7
     - lo
     - 2267.8
     - 2252.9
     - -0.65
     - within

fast
----

The largest error at fast is 1.66 %.

.. list-table::
   :header-rows: 1

   * - Code
     - VTUNE end
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
     - Result
   * - 0
     - hi
     - 2600.8
     - 2590.0
     - -0.42
     - within
   * - 0
     - lo
     - 2481.8
     - 2442.8
     - -1.57
     - miss
   * - 1
     - hi
     - 2574.2
     - 2561.6
     - -0.49
     - within
   * - 1
     - lo
     - 2458.0
     - 2418.9
     - -1.59
     - miss
   * - 2
     - hi
     - 2547.2
     - 2532.6
     - -0.57
     - within
   * - 2
     - lo
     - 2434.2
     - 2394.4
     - -1.63
     - miss
   * - 3
     - hi
     - 2522.1
     - 2506.3
     - -0.63
     - within
   * - 3
     - lo
     - 2412.2
     - 2372.1
     - -1.66
     - miss
   * - 4
     - hi
     - 2476.9
     - 2477.4
     - +0.02
     - within
   * - 4
     - lo
     - 2374.0
     - 2347.5
     - -1.12
     - miss
   * - 5
     - hi
     - 2453.4
     - 2452.5
     - -0.04
     - within
   * - 5
     - lo
     - 2353.0
     - 2326.2
     - -1.14
     - miss
   * - 6
     - hi
     - 2430.3
     - 2427.4
     - -0.12
     - within
   * - 6
     - lo
     - 2332.1
     - 2304.7
     - -1.18
     - miss
   * - 7
     - hi
     - 2408.3
     - 2404.2
     - -0.17
     - within
   * - 7
     - lo
     - 2312.3
     - 2284.7
     - -1.19
     - miss

slow_hot
--------

The largest error at slow_hot is 0.94 %.

.. list-table::
   :header-rows: 1

   * - Code
     - VTUNE end
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
     - Result
   * - 0
     - hi
     - 2574.9
     - 2568.5
     - -0.25
     - within
   * - 0
     - lo
     - 2479.2
     - 2457.8
     - -0.86
     - within
   * - 1
     - hi
     - 2539.1
     - 2529.9
     - -0.36
     - within
   * - 1
     - lo
     - 2446.0
     - 2423.9
     - -0.91
     - within
   * - 2
     - hi
     - 2503.2
     - 2491.4
     - -0.47
     - within
   * - 2
     - lo
     - 2412.6
     - 2389.8
     - -0.94
     - within
   * - 3
     - hi
     - 2470.3
     - 2456.4
     - -0.56
     - within
   * - 3
     - lo
     - 2380.1
     - 2358.9
     - -0.89
     - within
   * - 4
     - hi
     - 2418.5
     - 2419.0
     - +0.02
     - within
   * - 4
     - lo
     - 2336.8
     - 2325.7
     - -0.48
     - within
   * - 5
     - hi
     - 2388.2
     - 2386.6
     - -0.07
     - within
   * - 5
     - lo
     - 2308.4
     - 2296.8
     - -0.50
     - within
   * - 6
     - hi
     - 2358.1
     - 2354.5
     - -0.15
     - within
   * - 6
     - lo
     - 2280.0
     - 2268.1
     - -0.52
     - within
   * - 7
     - hi
     - 2329.8
     - 2324.9
     - -0.21
     - within
   * - 7
     - lo
     - 2253.3
     - 2241.5
     - -0.53
     - within

fast_cold
---------

The largest error at fast_cold is 1.64 %.

.. list-table::
   :header-rows: 1

   * - Code
     - VTUNE end
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
     - Result
   * - 0
     - hi
     - 2578.9
     - 2573.4
     - -0.21
     - within
   * - 0
     - lo
     - 2465.6
     - 2426.5
     - -1.59
     - miss
   * - 1
     - hi
     - 2552.6
     - 2545.5
     - -0.28
     - within
   * - 1
     - lo
     - 2442.0
     - 2403.0
     - -1.60
     - miss
   * - 2
     - hi
     - 2525.6
     - 2517.0
     - -0.34
     - within
   * - 2
     - lo
     - 2418.1
     - 2378.9
     - -1.62
     - miss
   * - 3
     - hi
     - 2500.8
     - 2491.1
     - -0.39
     - within
   * - 3
     - lo
     - 2396.2
     - 2357.0
     - -1.64
     - miss
   * - 4
     - hi
     - 2462.8
     - 2462.7
     - -0.00
     - within
   * - 4
     - lo
     - 2364.2
     - 2332.8
     - -1.33
     - miss
   * - 5
     - hi
     - 2439.3
     - 2438.2
     - -0.05
     - within
   * - 5
     - lo
     - 2343.2
     - 2311.9
     - -1.34
     - miss
   * - 6
     - hi
     - 2416.2
     - 2413.5
     - -0.11
     - within
   * - 6
     - lo
     - 2322.2
     - 2290.8
     - -1.36
     - miss
   * - 7
     - hi
     - 2394.2
     - 2390.7
     - -0.15
     - within
   * - 7
     - lo
     - 2302.5
     - 2271.1
     - -1.36
     - miss

22 of 80 settings are misses.
