Crossings
=========

This file is written by ``crossings/table.py`` from ``make crossings``, which runs
``signoff run crossings/crossings.toml --only spec``: every row of
``signoff/hydrofilter.toml`` at the four locked corners and at the crossings of the
specification's ranges listed in ``crossings/crossings.toml``. The netlists it
simulated: bias.spice (bias, extracted by Magic), biquad1.spice (biquad1, extracted by Magic), biquad2.spice (biquad2, extracted by Magic), buffer.spice (buffer, extracted by Magic). signoff's own table labels this mix ``configured``.
Each corner is trimmed at 1.8 V and 27 C on its own process and passives, then
measured at its own supply and temperature.

Verdict of the run: ``SIGNOFF PARTIAL crossings (not signed off): 1 passed; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults``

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
     - 4.96
     - -1.21
     - 0.00
     - -51.8
     - 46.0
     - 5.4
     - 12.2
     - 1.64
     - 0.001
     - 1.406
     - 0.398
     - 0.24
     - 61.2
   * - slow_cold
     - 11
     - 5.22
     - -1.58
     - 0.00
     - -49.4
     - 46.7
     - 5.9
     - 11.1
     - 1.86
     - 0.001
     - 1.270
     - 0.201
     - 0.19
     - 60.1
   * - slow_hot
     - 11
     - 4.81
     - -1.49
     - 0.00
     - -52.5
     - 48.8
     - 5.8
     - 10.4
     - 1.85
     - 0.006
     - 1.199
     - 0.256
     - 0.21
     - 60.4
   * - fast_hot
     - 5
     - 4.84
     - -0.93
     - 0.00
     - -54.5
     - 43.8
     - 4.9
     - 13.4
     - 1.60
     - 0.005
     - 1.519
     - 0.595
     - 0.31
     - 62.9
   * - ss_cold_low
     - 4
     - 5.27
     - -1.11
     - 0.00
     - -52.5
     - 42.3
     - 4.6
     - 15.6
     - 1.66
     - 0.004
     - 1.244
     - 0.145
     - 0.25
     - 63.1
   * - ff_hot_lv_low
     - 5
     - 4.89
     - -0.97
     - 0.00
     - -53.9
     - 45.3
     - 5.0
     - 14.1
     - 1.55
     - 0.002
     - 1.162
     - 0.238
     - 0.25
     - 62.5
   * - ff_hot_lv_high
     - 12
     - 4.94
     - -1.33
     - 0.00
     - -50.6
     - 49.1
     - 6.1
     - 8.9
     - 1.72
     - 0.000
     - 1.190
     - 0.299
     - 0.21
     - 59.5
   * - ff_cold_high
     - 12
     - 5.34
     - -1.35
     - 0.00
     - -47.3
     - 45.6
     - 6.0
     - 8.9
     - 1.71
     - 0.000
     - 1.619
     - 0.601
     - 0.21
     - 59.5
   * - sf_hot_lv
     - 9
     - 4.87
     - -1.06
     - 0.00
     - -52.2
     - 48.0
     - 5.6
     - 12.7
     - 1.70
     - 0.004
     - 1.199
     - 0.219
     - 0.22
     - 60.9
   * - sf_cold_hv
     - 9
     - 5.25
     - -1.03
     - 0.00
     - -49.3
     - 44.6
     - 5.6
     - 12.6
     - 1.66
     - 0.009
     - 1.631
     - 0.525
     - 0.22
     - 60.8
   * - fs_hot_lv
     - 8
     - 4.84
     - -1.43
     - 0.00
     - -53.0
     - 46.4
     - 5.2
     - 11.7
     - 1.70
     - 0.006
     - 1.167
     - 0.283
     - 0.24
     - 61.9
   * - fs_cold_hv
     - 8
     - 5.27
     - -1.44
     - 0.00
     - -51.3
     - 42.6
     - 5.3
     - 11.6
     - 1.59
     - 0.000
     - 1.597
     - 0.588
     - 0.26
     - 61.9
   * - sf_hot_lv_low
     - 5
     - 4.86
     - -0.88
     - 0.00
     - -53.9
     - 45.7
     - 5.0
     - 14.9
     - 1.60
     - 0.002
     - 1.182
     - 0.182
     - 0.26
     - 62.6
   * - sf_hot_lv_high
     - 12
     - 4.90
     - -1.23
     - 0.00
     - -50.5
     - 49.5
     - 6.1
     - 10.2
     - 1.78
     - 0.006
     - 1.211
     - 0.245
     - 0.18
     - 59.5
   * - sf_cold_hv_low
     - 5
     - 5.22
     - -0.79
     - 0.00
     - -51.2
     - 42.3
     - 5.1
     - 14.9
     - 1.52
     - 0.011
     - 1.616
     - 0.494
     - 0.26
     - 62.4
   * - sf_cold_hv_high
     - 12
     - 5.30
     - -1.24
     - 0.00
     - -47.5
     - 46.1
     - 6.1
     - 10.0
     - 1.75
     - 0.000
     - 1.640
     - 0.548
     - 0.21
     - 59.5
   * - fs_hot_lv_low
     - 4
     - 4.82
     - -1.22
     - 0.00
     - -53.9
     - 44.1
     - 4.5
     - 14.2
     - 1.65
     - 0.001
     - 1.150
     - 0.247
     - 0.32
     - 63.7
   * - fs_hot_lv_high
     - 11
     - 4.83
     - -1.62
     - 0.00
     - -51.9
     - 48.3
     - 5.7
     - 9.2
     - 1.79
     - 0.000
     - 1.179
     - 0.310
     - 0.22
     - 60.5
   * - fs_cold_hv_low
     - 4
     - 5.22
     - -1.17
     - 0.00
     - -52.8
     - 40.4
     - 4.7
     - 14.1
     - 1.50
     - 0.011
     - 1.582
     - 0.557
     - 0.30
     - 63.4
   * - fs_cold_hv_high
     - 11
     - 5.27
     - -1.66
     - 0.00
     - -49.8
     - 44.4
     - 5.7
     - 9.2
     - 1.68
     - 0.008
     - 1.607
     - 0.612
     - 0.24
     - 60.6
   * - tt_cm120
     - 8
     - 4.90
     - -1.16
     - 0.00
     - -51.7
     - 46.1
     - 5.3
     - 12.1
     - 1.64
     - 0.001
     - 1.408
     - 0.400
     - 0.23
     - 61.2
   * - tt_cm130
     - 8
     - 5.01
     - -1.25
     - 0.00
     - -51.9
     - 45.9
     - 5.6
     - 12.3
     - 1.68
     - 0.001
     - 1.404
     - 0.396
     - 0.21
     - 61.3
   * - tt_en0p5
     - 8
     - 4.96
     - -1.21
     - 0.00
     - -51.8
     - 46.0
     - 5.4
     - 12.2
     - 2.13
     - 0.003
     - 1.406
     - 0.398
     - 0.24
     - 61.2
   * - tt_en2
     - 8
     - 4.96
     - -1.21
     - 0.00
     - -51.8
     - 46.0
     - 5.4
     - 12.2
     - 1.40
     - 0.000
     - 1.406
     - 0.398
     - 0.25
     - 61.2
   * - slow_cold_cm120
     - 11
     - 5.18
     - -1.54
     - 0.00
     - -49.2
     - 46.8
     - 5.7
     - 11.0
     - 1.86
     - 0.001
     - 1.272
     - 0.203
     - 0.20
     - 60.0
   * - slow_cold_cm130
     - 11
     - 5.27
     - -1.62
     - 0.00
     - -49.5
     - 46.6
     - 6.0
     - 11.2
     - 1.86
     - 0.001
     - 1.268
     - 0.199
     - 0.19
     - 60.2
   * - slow_cold_en0p5
     - 11
     - 5.22
     - -1.58
     - 0.00
     - -49.4
     - 46.7
     - 5.9
     - 11.1
     - 2.21
     - 0.003
     - 1.270
     - 0.201
     - 0.19
     - 60.1
   * - slow_cold_en2
     - 11
     - 5.22
     - -1.58
     - 0.00
     - -49.4
     - 46.7
     - 5.9
     - 11.1
     - 1.69
     - 0.001
     - 1.270
     - 0.201
     - 0.19
     - 60.1
   * - slow_hot_cm120
     - 11
     - 4.76
     - -1.44
     - 0.00
     - -52.5
     - 48.9
     - 5.6
     - 10.3
     - 1.85
     - 0.006
     - 1.202
     - 0.258
     - 0.23
     - 60.4
   * - slow_hot_cm130
     - 11
     - 4.85
     - -1.54
     - 0.00
     - -52.5
     - 48.6
     - 5.9
     - 10.5
     - 1.84
     - 0.006
     - 1.197
     - 0.254
     - 0.22
     - 60.5
   * - slow_hot_en0p5
     - 11
     - 4.81
     - -1.49
     - 0.00
     - -52.5
     - 48.8
     - 5.8
     - 10.4
     - 2.32
     - 0.003
     - 1.199
     - 0.256
     - 0.22
     - 60.4
   * - slow_hot_en2
     - 11
     - 4.81
     - -1.49
     - 0.00
     - -52.5
     - 48.8
     - 5.8
     - 10.4
     - 1.58
     - 0.004
     - 1.199
     - 0.256
     - 0.22
     - 60.4
   * - fast_hot_cm120
     - 5
     - 4.78
     - -0.88
     - 0.00
     - -54.4
     - 44.0
     - 4.7
     - 13.3
     - 1.60
     - 0.005
     - 1.522
     - 0.598
     - 0.30
     - 62.8
   * - fast_hot_cm130
     - 4
     - 4.68
     - -0.98
     - 0.00
     - -55.0
     - 44.9
     - 4.8
     - 13.5
     - 1.62
     - 0.005
     - 1.516
     - 0.593
     - 0.28
     - 62.9
   * - fast_hot_en0p5
     - 5
     - 4.84
     - -0.93
     - 0.00
     - -54.5
     - 43.8
     - 4.9
     - 13.4
     - 2.16
     - 0.000
     - 1.519
     - 0.595
     - 0.30
     - 62.9
   * - fast_hot_en2
     - 5
     - 4.84
     - -0.93
     - 0.00
     - -54.5
     - 43.8
     - 4.9
     - 13.4
     - 1.34
     - 0.007
     - 1.519
     - 0.595
     - 0.30
     - 62.9
   * - ss_cold_low_cm120
     - 4
     - 5.20
     - -1.06
     - 0.00
     - -52.4
     - 42.5
     - 4.3
     - 15.5
     - 1.66
     - 0.004
     - 1.246
     - 0.147
     - 0.26
     - 63.0
   * - ss_cold_low_cm130
     - 4
     - 5.32
     - -1.15
     - 0.00
     - -52.5
     - 42.2
     - 4.8
     - 15.8
     - 1.66
     - 0.004
     - 1.242
     - 0.142
     - 0.25
     - 63.2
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

- ``noise`` at slow_hot: 116.12
- ``power`` at tt: 0.78
- ``offset`` at tt, 3sigma of 30 samples: -6.32 and 5.98

Misses
------

The run printed these misses::

    note: stretch row dynamic_range, missed: 59.4696 dB (at least 60) at ff_hot_lv_high; 38 values from 59.47 to 63.651, 4 outside
