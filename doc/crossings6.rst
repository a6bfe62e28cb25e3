Crossings
=========

This file is written by ``crossings/table.py`` from ``make crossings6``, which runs
``signoff run crossings/crossings6.toml --only spec``: every row of
``signoff/hydrofilter6.toml`` at the four locked corners and at the crossings of the
specification's ranges listed in ``crossings/corners.toml``. The netlists it
simulated: bias.spice (bias, extracted by Magic), biquad6a.schematic.spice (biquad6a), biquad6b.schematic.spice (biquad6b), biquad6c.schematic.spice (biquad6c), buffer.spice (buffer, extracted by Magic). signoff's own table labels this mix ``schematic``.
Each corner is trimmed at 1.8 V and 27 C on its own process and passives, then
measured at its own supply and temperature.

Verdict of the run: ``SIGNOFF FAIL crossings6 (not signed off): 0 passed; failed: spec; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults``

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - cutoff MHz
     - gain dB
     - peak dB
     - HD3 dBc
     - reject dB
     - cm step %
     - cm kick %
     - cm kick 3 %
     - f0 spread %
     - start us
     - out cm V
     - sink margin V
     - model err %
     - model DR dB
   * - tt
     - 8
     - 4.97
     - -1.04
     - 0.00
     - -38.7
     - 72.2
     - 0.7
     - 40.0
     - 3.5
     - 2.11
     - 1.72
     - 1.408
     - 0.398
     - 0.12
     - 55.0
   * - slow_cold
     - 10
     - 4.98
     - -1.55
     - 0.63
     - -37.0
     - 74.2
     - 1.7
     - 40.9
     - 4.7
     - 2.07
     - 1.85
     - 1.267
     - 0.198
     - 0.10
     - 53.7
   * - slow_hot
     - 10
     - 4.60
     - -1.49
     - 0.38
     - -38.9
     - 77.5
     - 1.8
     - 40.4
     - 4.5
     - 2.91
     - 1.79
     - 1.197
     - 0.252
     - 0.10
     - 53.9
   * - fast_hot
     - 5
     - 4.81
     - -0.69
     - 0.00
     - -40.9
     - 70.9
     - 0.9
     - 38.8
     - 2.4
     - 2.23
     - 1.66
     - 1.526
     - 0.599
     - 0.15
     - 56.4
   * - ss_cold_low
     - 4
     - 5.17
     - -1.08
     - 0.00
     - -40.6
     - 68.6
     - 2.1
     - 38.4
     - 2.8
     - 2.71
     - 1.66
     - 1.241
     - 0.141
     - 0.13
     - 57.0
   * - ff_hot_lv_low
     - 5
     - 4.75
     - -0.77
     - 0.00
     - -40.2
     - 72.9
     - 1.8
     - 38.7
     - 2.9
     - 1.78
     - 1.56
     - 1.168
     - 0.242
     - 0.15
     - 55.9
   * - ff_hot_lv_high
     - 11
     - 4.64
     - -1.07
     - 0.48
     - -36.4
     - 78.2
     - 0.9
     - 40.9
     - 4.9
     - 3.55
     - 1.75
     - 1.196
     - 0.303
     - 0.12
     - 52.6
   * - ff_cold_high
     - 11
     - 5.05
     - -0.97
     - 0.17
     - -34.6
     - 73.1
     - 0.7
     - 41.1
     - 4.3
     - 4.65
     - 1.78
     - 1.626
     - 0.604
     - 0.11
     - 52.9
   * - sf_hot_lv
     - 9
     - 4.79
     - -0.73
     - 0.08
     - -38.3
     - 75.1
     - 1.7
     - 40.3
     - 4.0
     - 2.48
     - 1.67
     - 1.210
     - 0.227
     - 0.10
     - 54.1
   * - sf_cold_hv
     - 9
     - 5.19
     - -0.58
     - 0.00
     - -36.0
     - 70.1
     - 0.7
     - 40.4
     - 3.5
     - 3.99
     - 1.71
     - 1.643
     - 0.533
     - 0.13
     - 54.3
   * - fs_hot_lv
     - 7
     - 4.61
     - -1.58
     - 0.00
     - -38.7
     - 75.1
     - 1.7
     - 38.3
     - 3.4
     - 1.05
     - 1.66
     - 1.160
     - 0.275
     - 0.14
     - 55.0
   * - fs_cold_hv
     - 7
     - 5.16
     - -1.48
     - 0.00
     - -39.7
     - 69.2
     - 0.7
     - 39.5
     - 3.1
     - 1.53
     - 1.67
     - 1.590
     - 0.580
     - 0.13
     - 56.1
   * - sf_hot_lv_low
     - 5
     - 4.66
     - -0.58
     - 0.00
     - -40.4
     - 74.0
     - 2.0
     - 38.8
     - 2.9
     - 1.16
     - 1.61
     - 1.193
     - 0.191
     - 0.12
     - 55.9
   * - sf_hot_lv_high
     - 12
     - 4.94
     - -0.86
     - 0.81
     - -36.5
     - 75.5
     - 1.3
     - 41.7
     - 5.3
     - 3.42
     - 1.72
     - 1.222
     - 0.254
     - 0.11
     - 52.5
   * - sf_cold_hv_low
     - 5
     - 5.05
     - -0.38
     - 0.00
     - -38.2
     - 68.9
     - 0.7
     - 39.3
     - 2.5
     - 3.13
     - 1.64
     - 1.628
     - 0.503
     - 0.15
     - 56.1
   * - sf_cold_hv_high
     - 12
     - 5.36
     - -0.75
     - 0.43
     - -34.2
     - 70.6
     - 0.7
     - 41.8
     - 4.7
     - 4.67
     - 1.76
     - 1.652
     - 0.556
     - 0.09
     - 52.8
   * - fs_hot_lv_low
     - 3
     - 4.54
     - -1.41
     - 0.00
     - -39.5
     - 73.3
     - 2.1
     - 36.9
     - 2.5
     - 2.14
     - 1.59
     - 1.143
     - 0.238
     - 0.16
     - 56.4
   * - fs_hot_lv_high
     - 10
     - 4.67
     - -1.74
     - 0.30
     - -37.7
     - 76.5
     - 1.3
     - 39.5
     - 4.4
     - 1.95
     - 1.73
     - 1.172
     - 0.302
     - 0.08
     - 53.7
   * - fs_cold_hv_low
     - 3
     - 5.11
     - -1.22
     - 0.00
     - -41.4
     - 67.4
     - 0.9
     - 38.6
     - 2.2
     - 1.07
     - 1.59
     - 1.575
     - 0.548
     - 0.14
     - 57.7
   * - fs_cold_hv_high
     - 10
     - 5.22
     - -1.69
     - 0.11
     - -38.3
     - 70.5
     - 0.7
     - 40.5
     - 4.0
     - 2.46
     - 1.73
     - 1.601
     - 0.604
     - 0.11
     - 54.7
   * - tt_cm120
     - 8
     - 4.96
     - -1.01
     - 0.00
     - -38.7
     - 72.3
     - 0.7
     - 40.2
     - 3.5
     - 2.76
     - 1.72
     - 1.410
     - 0.400
     - 0.13
     - 55.0
   * - tt_cm130
     - 8
     - 4.99
     - -1.07
     - 0.00
     - -38.7
     - 72.2
     - 0.7
     - 39.9
     - 3.6
     - 1.52
     - 1.71
     - 1.406
     - 0.396
     - 0.11
     - 54.9
   * - tt_en0p5
     - 8
     - 4.97
     - -1.04
     - 0.00
     - -38.7
     - 72.2
     - 0.7
     - 40.0
     - 3.5
     - 2.11
     - 2.17
     - 1.408
     - 0.398
     - 0.12
     - 55.0
   * - tt_en2
     - 8
     - 4.97
     - -1.04
     - 0.00
     - -38.7
     - 72.2
     - 0.7
     - 40.0
     - 3.5
     - 2.12
     - 1.47
     - 1.408
     - 0.398
     - 0.12
     - 55.0
   * - slow_cold_cm120
     - 10
     - 4.97
     - -1.52
     - 0.52
     - -37.1
     - 74.2
     - 1.7
     - 41.0
     - 4.6
     - 1.97
     - 1.86
     - 1.269
     - 0.199
     - 0.10
     - 53.8
   * - slow_cold_cm130
     - 10
     - 4.99
     - -1.57
     - 0.72
     - -36.9
     - 74.1
     - 1.7
     - 40.7
     - 4.8
     - 2.71
     - 1.85
     - 1.266
     - 0.196
     - 0.09
     - 53.7
   * - slow_cold_en0p5
     - 10
     - 4.98
     - -1.55
     - 0.63
     - -37.0
     - 74.2
     - 1.7
     - 40.9
     - 4.7
     - 2.08
     - 2.20
     - 1.267
     - 0.198
     - 0.10
     - 53.7
   * - slow_cold_en2
     - 10
     - 4.98
     - -1.55
     - 0.63
     - -37.0
     - 74.2
     - 1.7
     - 40.9
     - 4.7
     - 2.07
     - 1.69
     - 1.267
     - 0.198
     - 0.10
     - 53.7
   * - slow_hot_cm120
     - 10
     - 4.59
     - -1.45
     - 0.28
     - -39.1
     - 77.6
     - 1.8
     - 40.6
     - 4.4
     - 2.17
     - 1.80
     - 1.199
     - 0.255
     - 0.10
     - 53.9
   * - slow_hot_cm130
     - 10
     - 4.61
     - -1.52
     - 0.47
     - -38.7
     - 77.5
     - 1.7
     - 40.3
     - 4.6
     - 3.53
     - 1.79
     - 1.195
     - 0.251
     - 0.10
     - 53.8
   * - slow_hot_en0p5
     - 10
     - 4.60
     - -1.49
     - 0.38
     - -38.9
     - 77.5
     - 1.8
     - 40.4
     - 4.5
     - 2.91
     - 2.27
     - 1.197
     - 0.252
     - 0.10
     - 53.9
   * - slow_hot_en2
     - 10
     - 4.60
     - -1.49
     - 0.38
     - -38.9
     - 77.5
     - 1.8
     - 40.4
     - 4.5
     - 2.91
     - 1.53
     - 1.197
     - 0.252
     - 0.10
     - 53.9
   * - fast_hot_cm120
     - 5
     - 4.78
     - -0.66
     - 0.00
     - -40.9
     - 70.9
     - 0.9
     - 39.0
     - 2.3
     - 2.88
     - 1.67
     - 1.528
     - 0.602
     - 0.15
     - 56.4
   * - fast_hot_cm130
     - 5
     - 4.83
     - -0.73
     - 0.00
     - -40.9
     - 70.8
     - 0.8
     - 38.7
     - 2.5
     - 1.60
     - 1.66
     - 1.525
     - 0.597
     - 0.16
     - 56.4
   * - fast_hot_en0p5
     - 5
     - 4.81
     - -0.69
     - 0.00
     - -40.9
     - 70.9
     - 0.9
     - 38.8
     - 2.4
     - 2.18
     - 2.23
     - 1.526
     - 0.599
     - 0.16
     - 56.4
   * - fast_hot_en2
     - 5
     - 4.81
     - -0.69
     - 0.00
     - -40.9
     - 70.9
     - 0.9
     - 38.8
     - 2.4
     - 2.21
     - 1.40
     - 1.526
     - 0.599
     - 0.16
     - 56.4
   * - ss_cold_low_cm120
     - 4
     - 5.15
     - -1.05
     - 0.00
     - -40.7
     - 68.6
     - 2.2
     - 38.5
     - 2.7
     - 1.96
     - 1.67
     - 1.243
     - 0.144
     - 0.12
     - 57.1
   * - ss_cold_low_cm130
     - 4
     - 5.18
     - -1.11
     - 0.00
     - -40.6
     - 68.5
     - 2.1
     - 38.3
     - 2.8
     - 3.32
     - 1.66
     - 1.239
     - 0.139
     - 0.13
     - 57.0
   * - tt, 3sigma of 30 samples
     - --
     - --
     - --
     - --
     - --
     - --
     - --
     - --
     - --
     - --
     - --
     - --
     - --
     - --
     - --

Rows held at fewer corners
--------------------------

These rows are judged only where the specification sets them, so the crossings
do not move them:

- ``noise`` at slow_hot: 139.12
- ``power`` at tt: 1.31
- ``offset`` at tt, 3sigma of 30 samples: -7.20 and 7.09

Misses
------

The run printed these misses::

    fail hd3: -34.223 dBc (at most -40) at sf_cold_hv_high; 38 values from -41.389 to -34.223, 27 outside
    fail power: 1.31177 mW (at most 1) at tt
    fail cm_loop_second: 41.7832 % (at most 40) at sf_cold_hv_high; 38 values from 36.87 to 41.783, 21 outside
    fail second_input_margin: 0.0209323 V (at least 0.1) at fs_hot_lv_low; 38 values from 0.020932 to 0.2791, 4 outside
    fail section_f0: 4.67413 % (at most 3) at sf_cold_hv_high; 38 values from 1.0491 to 4.6741, 8 outside
    note: stretch row dynamic_range, missed on the schematic: 52.465 dB (at least 60) at sf_hot_lv_high; 38 values from 52.465 to 57.656, 38 outside
