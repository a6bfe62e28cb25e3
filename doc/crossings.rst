Crossings
=========

This file is written by ``crossings/table.py`` from ``make crossings``, which runs
``signoff run crossings/crossings.toml --only spec``: every row of
``signoff/hydrofilter.toml`` at the four locked corners and at the crossings of the
specification's ranges listed in ``crossings/crossings.toml``. The netlists it
simulated: bias.spice (bias, extracted by Magic), biquad1.spice (biquad1, extracted by Magic), biquad2.spice (biquad2, extracted by Magic), buffer.spice (buffer, extracted by Magic). signoff's own table labels this mix ``configured``.
Each corner is trimmed at 1.8 V and 27 C on its own process and passives, then
measured at its own supply and temperature.

Verdict of the run: ``SIGNOFF FAIL crossings (not signed off): 0 passed; failed: spec; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults``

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
     - start us
     - ramp V
     - out cm V
     - sink margin V
     - model err %
     - model DR dB
   * - tt
     - 8
     - 4.99
     - -1.22
     - 0.00
     - -51.8
     - 46.2
     - 5.5
     - 12.5
     - 2.13
     - 0.005
     - 1.406
     - 0.398
     - 0.23
     - 61.1
   * - slow_cold
     - 11
     - 5.22
     - -1.59
     - 0.00
     - -49.5
     - 46.8
     - 5.9
     - 11.2
     - 2.22
     - 0.004
     - 1.270
     - 0.201
     - 0.19
     - 60.0
   * - slow_hot
     - 11
     - 4.80
     - -1.51
     - 0.00
     - -52.5
     - 48.9
     - 5.8
     - 10.5
     - 2.28
     - 0.000
     - 1.199
     - 0.256
     - 0.19
     - 60.4
   * - fast_hot
     - 4
     - 4.69
     - -0.95
     - 0.00
     - -54.6
     - 45.4
     - 4.7
     - 14.0
     - 1.99
     - 0.000
     - 1.519
     - 0.595
     - 0.29
     - 62.7
   * - ss_cold_low
     - 3
     - 5.10
     - -1.12
     - 0.00
     - -52.7
     - 43.9
     - 4.4
     - 16.2
     - 2.04
     - 0.000
     - 1.244
     - 0.145
     - 0.23
     - 62.8
   * - ff_hot_lv_low
     - 4
     - 4.72
     - -0.98
     - 0.00
     - -54.1
     - 46.8
     - 4.8
     - 14.6
     - 2.00
     - 0.004
     - 1.162
     - 0.238
     - 0.23
     - 62.3
   * - ff_hot_lv_high
     - 12
     - 4.94
     - -1.34
     - 0.00
     - -50.9
     - 49.1
     - 6.2
     - 9.0
     - 2.15
     - 0.001
     - 1.189
     - 0.299
     - 0.23
     - 59.5
   * - ff_cold_high
     - 12
     - 5.35
     - -1.35
     - 0.00
     - -47.6
     - 45.6
     - 6.1
     - 8.9
     - 2.18
     - 0.000
     - 1.619
     - 0.601
     - 0.21
     - 59.4
   * - sf_hot_lv
     - 9
     - 4.88
     - -1.07
     - 0.00
     - -52.3
     - 48.2
     - 5.7
     - 12.9
     - 2.08
     - 0.001
     - 1.199
     - 0.219
     - 0.20
     - 60.8
   * - sf_cold_hv
     - 9
     - 5.27
     - -1.04
     - 0.00
     - -49.3
     - 44.8
     - 5.7
     - 12.8
     - 2.11
     - 0.007
     - 1.630
     - 0.525
     - 0.22
     - 60.7
   * - fs_hot_lv
     - 8
     - 4.86
     - -1.45
     - 0.00
     - -52.2
     - 46.6
     - 5.2
     - 12.0
     - 2.12
     - 0.004
     - 1.167
     - 0.283
     - 0.21
     - 61.9
   * - fs_cold_hv
     - 8
     - 5.31
     - -1.44
     - 0.00
     - -51.2
     - 42.8
     - 5.3
     - 12.0
     - 2.05
     - 0.000
     - 1.597
     - 0.588
     - 0.26
     - 61.8
   * - sf_hot_lv_low
     - 4
     - 4.69
     - -0.88
     - 0.00
     - -54.2
     - 47.2
     - 4.8
     - 15.4
     - 2.00
     - 0.004
     - 1.182
     - 0.182
     - 0.23
     - 62.4
   * - sf_hot_lv_high
     - 12
     - 4.91
     - -1.24
     - 0.00
     - -50.9
     - 49.5
     - 6.2
     - 10.2
     - 2.16
     - 0.001
     - 1.211
     - 0.245
     - 0.17
     - 59.5
   * - sf_cold_hv_low
     - 4
     - 5.05
     - -0.79
     - 0.00
     - -51.7
     - 43.9
     - 4.9
     - 15.4
     - 2.04
     - 0.006
     - 1.616
     - 0.494
     - 0.25
     - 62.2
   * - sf_cold_hv_high
     - 12
     - 5.31
     - -1.24
     - 0.00
     - -47.7
     - 46.1
     - 6.2
     - 10.1
     - 2.20
     - 0.005
     - 1.640
     - 0.548
     - 0.21
     - 59.4
   * - fs_hot_lv_low
     - 3
     - 4.67
     - -1.24
     - 0.00
     - -52.9
     - 45.7
     - 4.3
     - 14.7
     - 2.21
     - 0.000
     - 1.150
     - 0.247
     - 0.24
     - 63.4
   * - fs_hot_lv_high
     - 11
     - 4.83
     - -1.63
     - 0.00
     - -51.4
     - 48.5
     - 5.7
     - 9.3
     - 2.21
     - 0.003
     - 1.179
     - 0.310
     - 0.19
     - 60.5
   * - fs_cold_hv_low
     - 3
     - 5.08
     - -1.18
     - 0.00
     - -53.0
     - 42.0
     - 4.5
     - 14.7
     - 1.97
     - 0.004
     - 1.582
     - 0.557
     - 0.28
     - 63.2
   * - fs_cold_hv_high
     - 11
     - 5.28
     - -1.67
     - 0.00
     - -49.8
     - 44.6
     - 5.8
     - 9.3
     - 2.13
     - 0.000
     - 1.607
     - 0.612
     - 0.23
     - 60.5
   * - tt_cm120
     - 8
     - 4.93
     - -1.17
     - 0.00
     - -51.7
     - 46.4
     - 5.3
     - 12.4
     - 2.13
     - 0.005
     - 1.408
     - 0.400
     - 0.23
     - 61.0
   * - tt_cm130
     - 8
     - 5.03
     - -1.26
     - 0.00
     - -51.9
     - 46.1
     - 5.6
     - 12.6
     - 2.12
     - 0.005
     - 1.404
     - 0.396
     - 0.22
     - 61.2
   * - tt_en0p5
     - 8
     - 4.99
     - -1.22
     - 0.00
     - -51.8
     - 46.2
     - 5.5
     - 12.5
     - 2.90
     - 0.000
     - 1.406
     - 0.398
     - 0.22
     - 61.1
   * - tt_en2
     - 8
     - 4.99
     - -1.22
     - 0.00
     - -51.8
     - 46.2
     - 5.5
     - 12.5
     - 1.70
     - 0.008
     - 1.406
     - 0.398
     - 0.22
     - 61.1
   * - slow_cold_cm120
     - 11
     - 5.17
     - -1.54
     - 0.00
     - -49.4
     - 47.0
     - 5.7
     - 11.1
     - 2.22
     - 0.004
     - 1.272
     - 0.203
     - 0.20
     - 60.0
   * - slow_cold_cm130
     - 11
     - 5.26
     - -1.63
     - 0.00
     - -49.6
     - 46.7
     - 6.0
     - 11.3
     - 2.26
     - 0.004
     - 1.268
     - 0.199
     - 0.18
     - 60.1
   * - slow_cold_en0p5
     - 11
     - 5.22
     - -1.59
     - 0.00
     - -49.5
     - 46.8
     - 5.9
     - 11.2
     - 2.96
     - 0.000
     - 1.270
     - 0.201
     - 0.19
     - 60.0
   * - slow_cold_en2
     - 11
     - 5.22
     - -1.59
     - 0.00
     - -49.5
     - 46.8
     - 5.9
     - 11.2
     - 1.89
     - 0.002
     - 1.270
     - 0.201
     - 0.19
     - 60.0
   * - slow_hot_cm120
     - 11
     - 4.76
     - -1.45
     - 0.00
     - -52.5
     - 49.1
     - 5.6
     - 10.4
     - 2.28
     - 0.000
     - 1.201
     - 0.258
     - 0.20
     - 60.3
   * - slow_hot_cm130
     - 11
     - 4.84
     - -1.55
     - 0.00
     - -52.5
     - 48.8
     - 5.9
     - 10.6
     - 2.28
     - 0.000
     - 1.197
     - 0.254
     - 0.20
     - 60.5
   * - slow_hot_en0p5
     - 11
     - 4.80
     - -1.51
     - 0.00
     - -52.5
     - 48.9
     - 5.8
     - 10.5
     - 3.04
     - 0.000
     - 1.199
     - 0.256
     - 0.19
     - 60.4
   * - slow_hot_en2
     - 11
     - 4.80
     - -1.51
     - 0.00
     - -52.5
     - 48.9
     - 5.8
     - 10.5
     - 1.83
     - 0.004
     - 1.199
     - 0.256
     - 0.20
     - 60.4
   * - fast_hot_cm120
     - 5
     - 4.85
     - -0.89
     - 0.00
     - -54.1
     - 44.3
     - 4.7
     - 13.9
     - 1.97
     - 0.001
     - 1.521
     - 0.598
     - 0.28
     - 62.6
   * - fast_hot_cm130
     - 4
     - 4.74
     - -0.99
     - 0.00
     - -54.7
     - 45.3
     - 4.8
     - 14.1
     - 1.99
     - 0.000
     - 1.516
     - 0.593
     - 0.30
     - 62.8
   * - fast_hot_en0p5
     - 4
     - 4.69
     - -0.95
     - 0.00
     - -54.6
     - 45.4
     - 4.7
     - 14.0
     - 2.82
     - 0.001
     - 1.519
     - 0.595
     - 0.27
     - 62.7
   * - fast_hot_en2
     - 4
     - 4.69
     - -0.95
     - 0.00
     - -54.6
     - 45.4
     - 4.7
     - 14.0
     - 1.58
     - 0.000
     - 1.519
     - 0.595
     - 0.28
     - 62.7
   * - ss_cold_low_cm120
     - 4
     - 5.26
     - -1.06
     - 0.00
     - -52.3
     - 42.9
     - 4.4
     - 16.1
     - 2.02
     - 0.000
     - 1.246
     - 0.147
     - 0.23
     - 62.8
   * - ss_cold_low_cm130
     - 3
     - 5.16
     - -1.16
     - 0.00
     - -52.7
     - 43.8
     - 4.6
     - 16.3
     - 2.04
     - 0.000
     - 1.241
     - 0.143
     - 0.23
     - 62.9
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

Rows held at fewer corners
--------------------------

These rows are judged only where the specification sets them, so the crossings
do not move them:

- ``noise`` at slow_hot: 117.81
- ``power`` at tt: 0.78
- ``offset`` at tt, 3sigma of 30 samples: -6.99 and 6.35

Misses
------

The run printed these misses::

    fail second_input_margin: 0.0961149 V (at least 0.1) at fs_hot_lv_low; 38 values from 0.096115 to 0.33403, 1 outside
    fail wakeup: 3.04395 us (at most 3) at slow_hot_en0p5; 38 values from 1.5843 to 3.044, 1 outside
    note: stretch row dynamic_range, missed: 59.4322 dB (at least 60) at ff_cold_high; 38 values from 59.432 to 63.384, 5 outside
