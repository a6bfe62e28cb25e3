Crossings
=========

This file is written by ``crossings/table.py`` from ``make crossings6``, which runs
``signoff run crossings/crossings6.toml --only spec``: every row of
``signoff/hydrofilter6.toml`` at the four locked corners and at the crossings of the
specification's ranges listed in ``crossings/corners.toml``. The netlists it
simulated: bias.spice (bias, extracted by Magic), biquad6a.schematic.spice (biquad6a), biquad6b.schematic.spice (biquad6b), biquad6c.schematic.spice (biquad6c), buffer.spice (buffer, extracted by Magic). signoff's own table labels this mix ``schematic``.
Each corner is trimmed at 1.8 V and 27 C on its own process and passives, then
measured at its own supply and temperature.

Verdict of the run: ``SIGNOFF PARTIAL crossings6 (not signed off): 0 passed; open: spec; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults``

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
     - 4.98
     - -0.93
     - 0.00
     - -46.5
     - 71.7
     - 0.1
     - 22.5
     - 2.6
     - 0.98
     - 1.33
     - 1.396
     - 0.398
     - 0.19
     - 58.6
   * - slow_cold
     - 10
     - 4.93
     - -1.46
     - 0.24
     - -46.3
     - 73.8
     - 0.1
     - 19.3
     - 2.8
     - 1.59
     - 1.58
     - 1.243
     - 0.198
     - 0.17
     - 57.9
   * - slow_hot
     - 10
     - 4.56
     - -1.41
     - 0.06
     - -46.8
     - 77.0
     - 0.1
     - 19.3
     - 2.8
     - 1.52
     - 1.44
     - 1.174
     - 0.252
     - 0.15
     - 57.8
   * - fast_hot
     - 5
     - 4.91
     - -0.52
     - 0.00
     - -46.4
     - 70.3
     - 0.2
     - 25.3
     - 2.2
     - 2.59
     - 1.31
     - 1.527
     - 0.599
     - 0.20
     - 59.0
   * - ss_cold_low
     - 4
     - 5.19
     - -0.77
     - 0.00
     - -47.2
     - 68.3
     - 1.8
     - 25.4
     - 2.3
     - 2.88
     - 1.51
     - 1.230
     - 0.141
     - 0.18
     - 59.8
   * - ff_hot_lv_low
     - 5
     - 4.83
     - -0.43
     - 0.00
     - -45.8
     - 72.4
     - 0.2
     - 25.2
     - 2.7
     - 3.17
     - 1.34
     - 1.172
     - 0.242
     - 0.18
     - 58.6
   * - ff_hot_lv_high
     - 11
     - 4.64
     - -0.91
     - 0.23
     - -45.0
     - 77.3
     - 0.1
     - 17.2
     - 3.3
     - 1.92
     - 1.36
     - 1.187
     - 0.303
     - 0.21
     - 56.8
   * - ff_cold_high
     - 11
     - 5.04
     - -0.95
     - 0.00
     - -43.6
     - 72.3
     - 0.1
     - 17.1
     - 2.8
     - 3.38
     - 1.29
     - 1.614
     - 0.604
     - 0.20
     - 57.1
   * - sf_hot_lv
     - 9
     - 4.82
     - -0.42
     - 0.04
     - -45.8
     - 74.3
     - 0.1
     - 21.1
     - 3.2
     - 1.00
     - 1.40
     - 1.210
     - 0.227
     - 0.16
     - 57.7
   * - sf_cold_hv
     - 9
     - 5.23
     - -0.44
     - 0.00
     - -43.8
     - 69.4
     - 0.1
     - 21.1
     - 2.8
     - 1.94
     - 1.26
     - 1.639
     - 0.533
     - 0.18
     - 57.8
   * - fs_hot_lv
     - 7
     - 4.59
     - -1.50
     - 0.00
     - -42.8
     - 74.7
     - 0.2
     - 23.1
     - 2.4
     - 1.05
     - 1.36
     - 1.138
     - 0.275
     - 0.18
     - 57.3
   * - fs_cold_hv
     - 7
     - 5.12
     - -1.55
     - 0.00
     - -47.4
     - 68.9
     - 0.1
     - 23.4
     - 2.0
     - 1.96
     - 1.26
     - 1.563
     - 0.580
     - 0.19
     - 59.6
   * - sf_hot_lv_low
     - 5
     - 4.74
     - -0.14
     - 0.00
     - -46.6
     - 73.4
     - 0.7
     - 25.1
     - 2.7
     - 2.96
     - 1.39
     - 1.201
     - 0.191
     - 0.18
     - 58.8
   * - sf_hot_lv_high
     - 12
     - 4.95
     - -0.64
     - 0.56
     - -44.9
     - 74.5
     - 0.1
     - 14.7
     - 3.6
     - 1.27
     - 1.38
     - 1.217
     - 0.254
     - 0.18
     - 56.6
   * - sf_cold_hv_low
     - 5
     - 5.16
     - -0.16
     - 0.00
     - -45.1
     - 68.3
     - 0.2
     - 25.3
     - 2.4
     - 2.70
     - 1.22
     - 1.630
     - 0.503
     - 0.20
     - 59.1
   * - sf_cold_hv_high
     - 12
     - 5.38
     - -0.69
     - 0.19
     - -42.6
     - 69.6
     - 0.1
     - 14.6
     - 3.2
     - 2.89
     - 1.25
     - 1.644
     - 0.556
     - 0.18
     - 56.6
   * - fs_hot_lv_low
     - 3
     - 4.58
     - -1.23
     - 0.00
     - -42.1
     - 73.0
     - 1.3
     - 25.7
     - 2.1
     - 2.69
     - 1.38
     - 1.130
     - 0.238
     - 0.18
     - 57.9
   * - fs_hot_lv_high
     - 10
     - 4.61
     - -1.74
     - 0.00
     - -43.2
     - 76.0
     - 0.1
     - 19.0
     - 2.6
     - 1.26
     - 1.39
     - 1.144
     - 0.302
     - 0.19
     - 56.8
   * - fs_cold_hv_low
     - 3
     - 5.14
     - -1.23
     - 0.00
     - -48.0
     - 67.2
     - 0.2
     - 26.6
     - 1.8
     - 2.51
     - 1.29
     - 1.555
     - 0.548
     - 0.19
     - 60.6
   * - fs_cold_hv_high
     - 10
     - 5.14
     - -1.83
     - 0.00
     - -46.9
     - 70.1
     - 0.1
     - 19.2
     - 2.2
     - 2.97
     - 1.29
     - 1.569
     - 0.604
     - 0.18
     - 58.7
   * - tt_cm120
     - 8
     - 4.97
     - -0.97
     - 0.00
     - -46.5
     - 71.7
     - 0.1
     - 22.6
     - 2.6
     - 1.73
     - 1.32
     - 1.397
     - 0.400
     - 0.19
     - 58.6
   * - tt_cm130
     - 8
     - 4.99
     - -0.90
     - 0.00
     - -46.5
     - 71.7
     - 0.1
     - 22.3
     - 2.6
     - 1.11
     - 1.33
     - 1.394
     - 0.396
     - 0.17
     - 58.5
   * - tt_en0p5
     - 8
     - 4.98
     - -0.93
     - 0.00
     - -46.5
     - 71.7
     - 0.1
     - 22.5
     - 2.6
     - 0.96
     - 1.78
     - 1.396
     - 0.398
     - 0.19
     - 58.6
   * - tt_en2
     - 8
     - 4.98
     - -0.93
     - 0.00
     - -46.5
     - 71.7
     - 0.1
     - 22.5
     - 2.6
     - 0.96
     - 1.08
     - 1.396
     - 0.398
     - 0.18
     - 58.6
   * - slow_cold_cm120
     - 10
     - 4.92
     - -1.51
     - 0.16
     - -46.5
     - 73.8
     - 0.1
     - 19.4
     - 2.8
     - 2.07
     - 1.57
     - 1.245
     - 0.199
     - 0.17
     - 58.0
   * - slow_cold_cm130
     - 10
     - 4.93
     - -1.43
     - 0.32
     - -46.0
     - 73.8
     - 0.1
     - 19.2
     - 2.9
     - 1.40
     - 1.58
     - 1.242
     - 0.196
     - 0.17
     - 57.7
   * - slow_cold_en0p5
     - 10
     - 4.93
     - -1.46
     - 0.24
     - -46.3
     - 73.8
     - 0.1
     - 19.3
     - 2.8
     - 1.60
     - 1.92
     - 1.243
     - 0.198
     - 0.17
     - 57.9
   * - slow_cold_en2
     - 10
     - 4.93
     - -1.46
     - 0.24
     - -46.3
     - 73.8
     - 0.1
     - 19.3
     - 2.8
     - 1.59
     - 1.41
     - 1.243
     - 0.198
     - 0.17
     - 57.9
   * - slow_hot_cm120
     - 10
     - 4.56
     - -1.45
     - 0.00
     - -47.1
     - 77.0
     - 0.1
     - 19.4
     - 2.7
     - 0.91
     - 1.44
     - 1.176
     - 0.255
     - 0.16
     - 57.9
   * - slow_hot_cm130
     - 10
     - 4.56
     - -1.39
     - 0.13
     - -46.5
     - 77.0
     - 0.1
     - 19.2
     - 2.8
     - 2.17
     - 1.44
     - 1.172
     - 0.251
     - 0.15
     - 57.6
   * - slow_hot_en0p5
     - 10
     - 4.56
     - -1.41
     - 0.06
     - -46.8
     - 77.0
     - 0.1
     - 19.3
     - 2.8
     - 1.52
     - 1.92
     - 1.174
     - 0.252
     - 0.15
     - 57.8
   * - slow_hot_en2
     - 10
     - 4.56
     - -1.41
     - 0.06
     - -46.8
     - 77.0
     - 0.1
     - 19.3
     - 2.8
     - 1.52
     - 1.18
     - 1.174
     - 0.252
     - 0.15
     - 57.8
   * - fast_hot_cm120
     - 5
     - 4.89
     - -0.54
     - 0.00
     - -46.4
     - 70.3
     - 0.2
     - 25.4
     - 2.2
     - 3.39
     - 1.31
     - 1.529
     - 0.602
     - 0.21
     - 59.0
   * - fast_hot_cm130
     - 5
     - 4.92
     - -0.49
     - 0.00
     - -46.4
     - 70.3
     - 0.2
     - 25.2
     - 2.3
     - 1.92
     - 1.31
     - 1.525
     - 0.597
     - 0.20
     - 59.0
   * - fast_hot_en0p5
     - 5
     - 4.91
     - -0.52
     - 0.00
     - -46.4
     - 70.3
     - 0.2
     - 25.3
     - 2.2
     - 2.61
     - 1.87
     - 1.527
     - 0.599
     - 0.19
     - 59.0
   * - fast_hot_en2
     - 5
     - 4.91
     - -0.52
     - 0.00
     - -46.4
     - 70.3
     - 0.2
     - 25.3
     - 2.2
     - 2.56
     - 1.05
     - 1.527
     - 0.599
     - 0.20
     - 59.0
   * - ss_cold_low_cm120
     - 4
     - 5.18
     - -0.81
     - 0.00
     - -47.4
     - 68.3
     - 1.8
     - 25.6
     - 2.2
     - 2.54
     - 1.51
     - 1.232
     - 0.144
     - 0.19
     - 60.0
   * - ss_cold_low_cm130
     - 3
     - 4.93
     - -0.73
     - 0.00
     - -46.9
     - 70.6
     - 2.0
     - 25.9
     - 2.2
     - 3.33
     - 1.55
     - 1.228
     - 0.139
     - 0.17
     - 59.6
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

- ``noise`` at slow_hot: 143.23
- ``power`` at tt: 1.31
- ``offset`` at tt, 3sigma of 30 samples: -6.38 and 6.64

Misses
------

The run printed these misses::

    fail power: 1.31165 mW (at most 1) at tt [open: 1.31 mW at tt (limit 1.0), as in hydrofilter6:spec:power]
    fail second_input_margin: 0.0212417 V (at least 0.1) at fs_hot_lv_low; 38 values from 0.021242 to 0.28105, 4 outside [open: 0.021 V at fs, 70 C, 1.62 V, passives low (limit 0.1), 4 of 38 corners outside: the high-Q section's follower overdrive, which the follower_swing row would need larger, leaves its input pair that little VSD (doc/failures.rst)]
    fail section_f0: 3.39399 % (at most 3) at fast_hot_cm120; 38 values from 0.90741 to 3.394, 4 outside [open: 3.39 % at fast, 70 C, input common mode 1.20 V (limit 3), 4 of 38 corners outside (4.67 % and 8 before the third section's change): the sections' gm track each other over process and input common mode only to about 3.4 %]
    fail follower_swing: 115.944 % (at most 60) at sf_cold_hv_high; 38 values from 66.172 to 115.94, 38 outside [open: 66 to 116 % (limit 60), every corner outside, as in hydrofilter6:spec:follower_swing]
    note: stretch row dynamic_range, missed on the schematic: 56.6299 dB (at least 60) at sf_hot_lv_high; 38 values from 56.63 to 60.602, 37 outside
