..
   Written by scripts/model_sweep.py (make model-sweep); do not edit.

Model frequency against the transistors
=======================================

The model's settled frequency at the 16 tune settings (code 0 to 7, VTUNE
0.1 V and VDD - 0.1 V) is compared here with the tune bench's transistor
frequency at every corner. The model figures come from make model-sweep on commit 8443e3c, the
transistor figures from the sign-off run of commit 8443e3c. A setting whose model frequency
differs by more than 1 % is marked as a miss.

typical
-------

The largest error at typical is 1.81 %.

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
     - 2634.5
     - 2632.9
     - -0.06
     - within
   * - 0
     - lo
     - 2475.8
     - 2434.9
     - -1.65
     - miss
   * - 1
     - hi
     - 2589.5
     - 2582.7
     - -0.26
     - within
   * - 1
     - lo
     - 2436.3
     - 2394.8
     - -1.70
     - miss
   * - 2
     - hi
     - 2544.2
     - 2533.2
     - -0.43
     - within
   * - 2
     - lo
     - 2397.4
     - 2355.1
     - -1.76
     - miss
   * - 3
     - hi
     - 2502.6
     - 2488.7
     - -0.55
     - within
   * - 3
     - lo
     - 2361.7
     - 2319.1
     - -1.81
     - miss
   * - 4
     - hi
     - 2441.3
     - 2442.2
     - +0.04
     - within
   * - 4
     - lo
     - 2310.7
     - 2281.2
     - -1.28
     - miss
   * - 5
     - hi
     - 2403.9
     - 2401.8
     - -0.09
     - within
   * - 5
     - lo
     - 2278.3
     - 2248.1
     - -1.33
     - miss
   * - 6
     - hi
     - 2367.6
     - 2362.3
     - -0.22
     - within
   * - 6
     - lo
     - 2246.5
     - 2215.5
     - -1.38
     - miss
   * - 7
     - hi
     - 2333.5
     - 2326.0
     - -0.32
     - within
   * - 7
     - lo
     - 2216.7
     - 2185.3
     - -1.41
     - miss

slow
----

The largest error at slow is 1.18 %.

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
     - 2645.4
     - 2652.4
     - +0.26
     - within
   * - 0
     - lo
     - 2515.0
     - 2490.4
     - -0.98
     - within
   * - 1
     - hi
     - 2595.0
     - 2592.7
     - -0.09
     - within
   * - 1
     - lo
     - 2466.6
     - 2440.7
     - -1.05
     - miss
   * - 2
     - hi
     - 2544.7
     - 2534.9
     - -0.39
     - within
   * - 2
     - lo
     - 2420.7
     - 2392.1
     - -1.18
     - miss
   * - 3
     - hi
     - 2497.7
     - 2483.0
     - -0.59
     - within
   * - 3
     - lo
     - 2370.6
     - 2348.3
     - -0.94
     - within
   * - 4
     - hi
     - 2425.6
     - 2429.7
     - +0.17
     - within
   * - 4
     - lo
     - 2315.9
     - 2302.9
     - -0.56
     - within
   * - 5
     - hi
     - 2383.8
     - 2383.4
     - -0.02
     - within
   * - 5
     - lo
     - 2277.2
     - 2263.3
     - -0.61
     - within
   * - 6
     - hi
     - 2344.3
     - 2338.6
     - -0.25
     - within
   * - 6
     - lo
     - 2240.1
     - 2224.7
     - -0.69
     - within
   * - 7
     - hi
     - 2305.9
     - 2297.5
     - -0.37
     - within
   * - 7
     - lo
     - 2204.6
     - 2189.1
     - -0.70
     - within

fast
----

The largest error at fast is 2.06 %.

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
     - 2642.1
     - 2635.6
     - -0.24
     - within
   * - 0
     - lo
     - 2466.1
     - 2417.5
     - -1.97
     - miss
   * - 1
     - hi
     - 2602.7
     - 2592.6
     - -0.39
     - within
   * - 1
     - lo
     - 2432.6
     - 2384.0
     - -1.99
     - miss
   * - 2
     - hi
     - 2563.5
     - 2549.9
     - -0.53
     - within
   * - 2
     - lo
     - 2399.4
     - 2350.5
     - -2.04
     - miss
   * - 3
     - hi
     - 2527.2
     - 2511.2
     - -0.63
     - within
   * - 3
     - lo
     - 2368.9
     - 2320.0
     - -2.06
     - miss
   * - 4
     - hi
     - 2469.7
     - 2470.3
     - +0.02
     - within
   * - 4
     - lo
     - 2323.6
     - 2287.5
     - -1.55
     - miss
   * - 5
     - hi
     - 2436.5
     - 2434.7
     - -0.08
     - within
   * - 5
     - lo
     - 2295.2
     - 2259.1
     - -1.57
     - miss
   * - 6
     - hi
     - 2404.4
     - 2399.6
     - -0.20
     - within
   * - 6
     - lo
     - 2267.3
     - 2230.9
     - -1.61
     - miss
   * - 7
     - hi
     - 2373.9
     - 2367.2
     - -0.28
     - within
   * - 7
     - lo
     - 2241.0
     - 2204.7
     - -1.62
     - miss

slow_hot
--------

The largest error at slow_hot is 1.03 %.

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
     - 2640.8
     - 2642.0
     - +0.05
     - within
   * - 0
     - lo
     - 2495.1
     - 2470.6
     - -0.98
     - within
   * - 1
     - hi
     - 2588.1
     - 2583.2
     - -0.19
     - within
   * - 1
     - lo
     - 2447.0
     - 2422.2
     - -1.02
     - miss
   * - 2
     - hi
     - 2535.8
     - 2526.0
     - -0.38
     - within
   * - 2
     - lo
     - 2399.4
     - 2374.7
     - -1.03
     - miss
   * - 3
     - hi
     - 2488.0
     - 2474.8
     - -0.53
     - within
   * - 3
     - lo
     - 2353.2
     - 2331.9
     - -0.91
     - within
   * - 4
     - hi
     - 2421.4
     - 2422.1
     - +0.03
     - within
   * - 4
     - lo
     - 2301.0
     - 2287.5
     - -0.59
     - within
   * - 5
     - hi
     - 2378.7
     - 2376.3
     - -0.10
     - within
   * - 5
     - lo
     - 2261.5
     - 2248.7
     - -0.57
     - within
   * - 6
     - hi
     - 2336.6
     - 2331.9
     - -0.20
     - within
   * - 6
     - lo
     - 2222.5
     - 2210.9
     - -0.52
     - within
   * - 7
     - hi
     - 2297.1
     - 2291.2
     - -0.25
     - within
   * - 7
     - lo
     - 2185.9
     - 2176.0
     - -0.45
     - within

fast_cold
---------

The largest error at fast_cold is 2.18 %.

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
     - 2618.9
     - 2616.7
     - -0.08
     - within
   * - 0
     - lo
     - 2451.8
     - 2399.3
     - -2.14
     - miss
   * - 1
     - hi
     - 2579.9
     - 2574.6
     - -0.21
     - within
   * - 1
     - lo
     - 2418.5
     - 2366.6
     - -2.15
     - miss
   * - 2
     - hi
     - 2540.5
     - 2532.6
     - -0.31
     - within
   * - 2
     - lo
     - 2385.3
     - 2333.7
     - -2.16
     - miss
   * - 3
     - hi
     - 2504.6
     - 2494.7
     - -0.40
     - within
   * - 3
     - lo
     - 2355.1
     - 2303.8
     - -2.18
     - miss
   * - 4
     - hi
     - 2454.6
     - 2454.5
     - -0.00
     - within
   * - 4
     - lo
     - 2315.1
     - 2271.9
     - -1.86
     - miss
   * - 5
     - hi
     - 2421.5
     - 2419.5
     - -0.08
     - within
   * - 5
     - lo
     - 2286.8
     - 2244.0
     - -1.87
     - miss
   * - 6
     - hi
     - 2389.2
     - 2385.0
     - -0.18
     - within
   * - 6
     - lo
     - 2258.9
     - 2216.3
     - -1.89
     - miss
   * - 7
     - hi
     - 2358.8
     - 2353.2
     - -0.24
     - within
   * - 7
     - lo
     - 2232.7
     - 2190.6
     - -1.89
     - miss

28 of 80 settings are misses.
