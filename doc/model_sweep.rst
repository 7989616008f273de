..
   Written by scripts/model_sweep.py (make model-sweep); do not edit.

Model frequency against the transistors
=======================================

The model's settled frequency at the 16 tune settings (code 0 to 7, VTUNE
0.1 V and VDD - 0.1 V) is compared here with the tune bench's transistor
frequency at every corner. The model figures come from make model-sweep on commit 4f4fb4c, the
transistor figures from the clean-clone sign-off run of commit 27306b2. A setting whose model frequency
differs by more than 1 % is marked as a miss.

typical
-------

The largest error at typical is 1.22 %.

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
     - 2567.2
     - 2565.0
     - -0.09
     - within
   * - 0
     - lo
     - 2473.2
     - 2448.9
     - -0.98
     - within
   * - 1
     - hi
     - 2524.0
     - 2517.9
     - -0.24
     - within
   * - 1
     - lo
     - 2433.7
     - 2407.7
     - -1.07
     - miss
   * - 2
     - hi
     - 2481.0
     - 2471.4
     - -0.39
     - within
   * - 2
     - lo
     - 2394.8
     - 2366.9
     - -1.17
     - miss
   * - 3
     - hi
     - 2441.8
     - 2429.4
     - -0.50
     - within
   * - 3
     - lo
     - 2358.7
     - 2329.9
     - -1.22
     - miss
   * - 4
     - hi
     - 2384.9
     - 2385.6
     - +0.03
     - within
   * - 4
     - lo
     - 2307.8
     - 2291.0
     - -0.73
     - within
   * - 5
     - hi
     - 2349.2
     - 2347.4
     - -0.08
     - within
   * - 5
     - lo
     - 2275.2
     - 2257.1
     - -0.79
     - within
   * - 6
     - hi
     - 2314.4
     - 2310.0
     - -0.19
     - within
   * - 6
     - lo
     - 2243.2
     - 2223.7
     - -0.87
     - within
   * - 7
     - hi
     - 2281.9
     - 2275.5
     - -0.28
     - within
   * - 7
     - lo
     - 2213.3
     - 2192.8
     - -0.92
     - within

slow
----

The largest error at slow is 0.77 %.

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
     - 2562.6
     - 2567.8
     - +0.21
     - within
   * - 0
     - lo
     - 2487.3
     - 2476.0
     - -0.46
     - within
   * - 1
     - hi
     - 2515.3
     - 2512.9
     - -0.10
     - within
   * - 1
     - lo
     - 2440.7
     - 2426.5
     - -0.58
     - within
   * - 2
     - hi
     - 2468.3
     - 2459.4
     - -0.36
     - within
   * - 2
     - lo
     - 2396.6
     - 2378.2
     - -0.77
     - within
   * - 3
     - hi
     - 2424.1
     - 2411.3
     - -0.53
     - within
   * - 3
     - lo
     - 2348.1
     - 2334.6
     - -0.58
     - within
   * - 4
     - hi
     - 2357.5
     - 2361.8
     - +0.18
     - within
   * - 4
     - lo
     - 2294.4
     - 2289.5
     - -0.21
     - within
   * - 5
     - hi
     - 2318.0
     - 2318.7
     - +0.03
     - within
   * - 5
     - lo
     - 2256.5
     - 2250.1
     - -0.28
     - within
   * - 6
     - hi
     - 2280.5
     - 2276.8
     - -0.16
     - within
   * - 6
     - lo
     - 2220.1
     - 2211.7
     - -0.38
     - within
   * - 7
     - hi
     - 2243.9
     - 2238.3
     - -0.25
     - within
   * - 7
     - lo
     - 2185.2
     - 2176.3
     - -0.40
     - within

fast
----

The largest error at fast is 1.42 %.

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
     - 2588.9
     - 2583.2
     - -0.22
     - within
   * - 0
     - lo
     - 2483.4
     - 2452.2
     - -1.26
     - miss
   * - 1
     - hi
     - 2550.6
     - 2542.2
     - -0.33
     - within
   * - 1
     - lo
     - 2449.0
     - 2416.9
     - -1.31
     - miss
   * - 2
     - hi
     - 2513.0
     - 2501.3
     - -0.46
     - within
   * - 2
     - lo
     - 2415.0
     - 2381.6
     - -1.38
     - miss
   * - 3
     - hi
     - 2478.1
     - 2464.3
     - -0.56
     - within
   * - 3
     - lo
     - 2383.5
     - 2349.5
     - -1.42
     - miss
   * - 4
     - hi
     - 2424.3
     - 2425.1
     - +0.03
     - within
   * - 4
     - lo
     - 2336.8
     - 2315.4
     - -0.92
     - within
   * - 5
     - hi
     - 2392.2
     - 2390.9
     - -0.05
     - within
   * - 5
     - lo
     - 2307.6
     - 2285.5
     - -0.96
     - within
   * - 6
     - hi
     - 2361.0
     - 2357.2
     - -0.16
     - within
   * - 6
     - lo
     - 2279.0
     - 2256.0
     - -1.01
     - miss
   * - 7
     - hi
     - 2331.5
     - 2326.1
     - -0.23
     - within
   * - 7
     - lo
     - 2252.2
     - 2228.6
     - -1.05
     - miss

slow_hot
--------

The largest error at slow_hot is 0.73 %.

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
     - 2558.2
     - 2557.4
     - -0.03
     - within
   * - 0
     - lo
     - 2474.2
     - 2459.6
     - -0.59
     - within
   * - 1
     - hi
     - 2508.9
     - 2503.3
     - -0.22
     - within
   * - 1
     - lo
     - 2427.5
     - 2411.2
     - -0.67
     - within
   * - 2
     - hi
     - 2459.9
     - 2450.5
     - -0.38
     - within
   * - 2
     - lo
     - 2381.1
     - 2363.8
     - -0.73
     - within
   * - 3
     - hi
     - 2414.7
     - 2403.0
     - -0.48
     - within
   * - 3
     - lo
     - 2335.6
     - 2321.0
     - -0.62
     - within
   * - 4
     - hi
     - 2353.6
     - 2354.0
     - +0.02
     - within
   * - 4
     - lo
     - 2283.9
     - 2276.7
     - -0.31
     - within
   * - 5
     - hi
     - 2313.0
     - 2311.4
     - -0.07
     - within
   * - 5
     - lo
     - 2244.9
     - 2238.0
     - -0.31
     - within
   * - 6
     - hi
     - 2272.7
     - 2270.0
     - -0.12
     - within
   * - 6
     - lo
     - 2206.3
     - 2200.3
     - -0.27
     - within
   * - 7
     - hi
     - 2234.7
     - 2231.9
     - -0.13
     - within
   * - 7
     - lo
     - 2170.0
     - 2165.5
     - -0.21
     - within

fast_cold
---------

The largest error at fast_cold is 1.38 %.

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
     - 2567.1
     - 2565.8
     - -0.05
     - within
   * - 0
     - lo
     - 2466.6
     - 2435.1
     - -1.28
     - miss
   * - 1
     - hi
     - 2529.1
     - 2525.5
     - -0.15
     - within
   * - 1
     - lo
     - 2432.4
     - 2400.4
     - -1.31
     - miss
   * - 2
     - hi
     - 2491.3
     - 2485.3
     - -0.24
     - within
   * - 2
     - lo
     - 2398.2
     - 2365.8
     - -1.35
     - miss
   * - 3
     - hi
     - 2456.6
     - 2448.9
     - -0.31
     - within
   * - 3
     - lo
     - 2367.0
     - 2334.3
     - -1.38
     - miss
   * - 4
     - hi
     - 2409.9
     - 2410.4
     - +0.02
     - within
   * - 4
     - lo
     - 2326.2
     - 2300.8
     - -1.09
     - miss
   * - 5
     - hi
     - 2377.8
     - 2376.8
     - -0.04
     - within
   * - 5
     - lo
     - 2297.1
     - 2271.4
     - -1.12
     - miss
   * - 6
     - hi
     - 2346.4
     - 2343.6
     - -0.12
     - within
   * - 6
     - lo
     - 2268.4
     - 2242.4
     - -1.15
     - miss
   * - 7
     - hi
     - 2317.0
     - 2313.0
     - -0.17
     - within
   * - 7
     - lo
     - 2241.5
     - 2215.4
     - -1.16
     - miss

17 of 80 settings are misses.
