Crossings
=========

This file is written by ``crossings/table.py`` from ``make crossings``, which runs
``signoff run crossings/crossings.toml --only spec``: every row of
``signoff/hydrofilter.toml`` at the four locked corners and at the crossings of the
specification's ranges listed in ``crossings/corners.toml``. The netlists it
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
     - wake us
     - burst 3 MHz us
     - burst 12 MHz us
     - off nA
     - ramp V
     - out cm V
     - sink margin V
     - model err %
     - model DR dB
   * - tt
     - 8
     - 5.08
     - -1.29
     - 0.00
     - -53.4
     - 46.2
     - 1.8
     - 22.9
     - 1.38
     - 1.38
     - 0.52
     - 0.33
     - 0.33
     - 0.001
     - 1.403
     - 0.398
     - 0.22
     - 63.7
   * - slow_cold
     - 10
     - 4.97
     - -1.54
     - 0.00
     - -50.2
     - 48.8
     - 1.8
     - 24.3
     - 1.62
     - 1.62
     - 0.69
     - 0.36
     - 0.24
     - 0.002
     - 1.271
     - 0.201
     - 0.18
     - 61.4
   * - slow_hot
     - 10
     - 4.60
     - -1.54
     - 0.00
     - -53.2
     - 50.8
     - 1.9
     - 24.0
     - 1.55
     - 1.55
     - 0.63
     - 0.38
     - 0.61
     - 0.000
     - 1.198
     - 0.256
     - 0.18
     - 62.0
   * - fast_hot
     - 4
     - 4.81
     - -1.12
     - 0.00
     - -56.7
     - 45.1
     - 1.7
     - 21.2
     - 1.34
     - 1.34
     - 0.45
     - 0.32
     - 1.07
     - 0.009
     - 1.512
     - 0.595
     - 0.25
     - 67.5
   * - ss_cold_low
     - 3
     - 5.15
     - -1.02
     - 0.00
     - -53.9
     - 43.9
     - 6.3
     - 21.1
     - 1.48
     - 1.48
     - 0.49
     - 0.31
     - 0.24
     - 0.004
     - 1.247
     - 0.145
     - 0.22
     - 64.6
   * - ff_hot_lv_low
     - 4
     - 4.80
     - -0.96
     - 0.00
     - -55.5
     - 46.8
     - 2.2
     - 21.5
     - 1.36
     - 1.36
     - 0.48
     - 0.33
     - 0.95
     - 0.008
     - 1.162
     - 0.238
     - 0.23
     - 64.7
   * - ff_hot_lv_high
     - 11
     - 4.65
     - -1.28
     - 0.00
     - -51.2
     - 51.6
     - 1.9
     - 24.4
     - 1.48
     - 1.48
     - 0.67
     - 0.38
     - 0.95
     - 0.005
     - 1.191
     - 0.299
     - 0.17
     - 60.7
   * - ff_cold_high
     - 11
     - 5.05
     - -1.34
     - 0.00
     - -49.4
     - 48.0
     - 1.5
     - 24.1
     - 1.38
     - 1.38
     - 0.66
     - 0.35
     - 0.34
     - 0.007
     - 1.619
     - 0.601
     - 0.18
     - 61.2
   * - sf_hot_lv
     - 8
     - 4.67
     - -0.92
     - 0.00
     - -52.6
     - 49.9
     - 2.1
     - 22.9
     - 1.48
     - 1.48
     - 0.57
     - 0.36
     - 1.15
     - 0.007
     - 1.203
     - 0.219
     - 0.16
     - 61.9
   * - sf_cold_hv
     - 8
     - 5.07
     - -0.99
     - 0.00
     - -51.1
     - 46.4
     - 1.6
     - 22.7
     - 1.37
     - 1.37
     - 0.63
     - 0.33
     - 0.34
     - 0.000
     - 1.632
     - 0.525
     - 0.21
     - 62.7
   * - fs_hot_lv
     - 7
     - 4.72
     - -1.60
     - 0.00
     - -54.6
     - 48.1
     - 2.0
     - 22.6
     - 1.44
     - 1.44
     - 0.48
     - 0.34
     - 0.55
     - 0.000
     - 1.161
     - 0.283
     - 0.23
     - 64.4
   * - fs_cold_hv
     - 7
     - 5.16
     - -1.72
     - 0.00
     - -54.0
     - 44.1
     - 1.6
     - 22.5
     - 1.27
     - 1.27
     - 0.47
     - 0.31
     - 0.34
     - 0.009
     - 1.589
     - 0.588
     - 0.24
     - 67.3
   * - sf_hot_lv_low
     - 4
     - 4.73
     - -0.72
     - 0.00
     - -54.7
     - 47.4
     - 4.6
     - 21.3
     - 1.41
     - 1.41
     - 0.51
     - 0.34
     - 1.15
     - 0.004
     - 1.187
     - 0.182
     - 0.23
     - 63.8
   * - sf_hot_lv_high
     - 12
     - 4.92
     - -1.07
     - 0.00
     - -50.2
     - 50.1
     - 1.9
     - 24.7
     - 1.49
     - 1.49
     - 0.68
     - 0.37
     - 1.15
     - 0.000
     - 1.215
     - 0.245
     - 0.16
     - 60.3
   * - sf_cold_hv_low
     - 4
     - 5.13
     - -0.81
     - 0.00
     - -53.6
     - 43.8
     - 1.7
     - 21.3
     - 1.30
     - 1.30
     - 0.52
     - 0.30
     - 0.34
     - 0.007
     - 1.616
     - 0.494
     - 0.22
     - 65.1
   * - sf_cold_hv_high
     - 12
     - 5.35
     - -1.15
     - 0.00
     - -48.4
     - 46.5
     - 1.4
     - 24.5
     - 1.38
     - 1.38
     - 0.69
     - 0.34
     - 0.34
     - 0.006
     - 1.643
     - 0.548
     - 0.18
     - 60.8
   * - fs_hot_lv_low
     - 3
     - 4.78
     - -1.42
     - 0.00
     - -55.8
     - 45.4
     - 3.6
     - 21.2
     - 1.37
     - 1.37
     - 0.42
     - 0.32
     - 0.55
     - 0.008
     - 1.142
     - 0.247
     - 0.24
     - 66.4
   * - fs_hot_lv_high
     - 10
     - 4.65
     - -1.76
     - 0.00
     - -53.2
     - 50.3
     - 2.0
     - 24.0
     - 1.50
     - 1.50
     - 0.53
     - 0.37
     - 0.55
     - 0.006
     - 1.174
     - 0.310
     - 0.22
     - 62.5
   * - fs_cold_hv_low
     - 3
     - 5.22
     - -1.52
     - 0.00
     - -55.6
     - 41.4
     - 1.6
     - 21.1
     - 1.25
     - 1.25
     - 0.42
     - 0.29
     - 0.34
     - 0.000
     - 1.571
     - 0.557
     - 0.28
     - 69.1
   * - fs_cold_hv_high
     - 10
     - 5.11
     - -1.90
     - 0.00
     - -52.5
     - 46.2
     - 1.5
     - 23.8
     - 1.33
     - 1.33
     - 0.51
     - 0.33
     - 0.34
     - 0.000
     - 1.601
     - 0.612
     - 0.21
     - 64.3
   * - tt_cm120
     - 8
     - 5.07
     - -1.37
     - 0.00
     - -53.7
     - 46.2
     - 1.7
     - 23.0
     - 1.37
     - 1.37
     - 0.52
     - 0.33
     - 0.33
     - 0.001
     - 1.402
     - 0.400
     - 0.22
     - 64.8
   * - tt_cm130
     - 8
     - 5.10
     - -1.22
     - 0.00
     - -52.9
     - 46.2
     - 1.8
     - 22.8
     - 1.38
     - 1.38
     - 0.52
     - 0.33
     - 0.33
     - 0.001
     - 1.405
     - 0.396
     - 0.21
     - 63.1
   * - tt_en0p5
     - 8
     - 5.08
     - -1.29
     - 0.00
     - -53.4
     - 46.2
     - 1.8
     - 22.9
     - 1.83
     - 1.83
     - 0.52
     - 0.33
     - 0.33
     - 0.002
     - 1.403
     - 0.398
     - 0.21
     - 63.7
   * - tt_en2
     - 8
     - 5.09
     - -1.29
     - 0.00
     - -53.4
     - 46.2
     - 1.8
     - 22.9
     - 1.13
     - 1.13
     - 0.52
     - 0.33
     - 0.33
     - 0.005
     - 1.403
     - 0.398
     - 0.22
     - 63.7
   * - slow_cold_cm120
     - 11
     - 5.27
     - -1.62
     - 0.00
     - -50.7
     - 47.1
     - 1.8
     - 24.7
     - 1.59
     - 1.59
     - 0.66
     - 0.34
     - 0.24
     - 0.002
     - 1.269
     - 0.202
     - 0.17
     - 61.9
   * - slow_cold_cm130
     - 10
     - 4.98
     - -1.46
     - 0.00
     - -49.9
     - 48.8
     - 1.9
     - 24.2
     - 1.62
     - 1.62
     - 0.69
     - 0.36
     - 0.24
     - 0.002
     - 1.272
     - 0.199
     - 0.17
     - 61.0
   * - slow_cold_en0p5
     - 10
     - 4.97
     - -1.54
     - 0.00
     - -50.6
     - 48.8
     - 1.9
     - 24.3
     - 1.96
     - 1.99
     - 0.69
     - 0.36
     - 0.24
     - 0.003
     - 1.271
     - 0.201
     - 0.18
     - 61.4
   * - slow_cold_en2
     - 10
     - 4.97
     - -1.54
     - 0.00
     - -50.6
     - 48.8
     - 1.9
     - 24.3
     - 1.45
     - 1.45
     - 0.67
     - 0.34
     - 0.24
     - 0.000
     - 1.271
     - 0.201
     - 0.17
     - 61.4
   * - slow_hot_cm120
     - 11
     - 4.88
     - -1.62
     - 0.00
     - -53.6
     - 49.1
     - 1.9
     - 24.4
     - 1.52
     - 1.52
     - 0.61
     - 0.36
     - 0.61
     - 0.000
     - 1.196
     - 0.258
     - 0.18
     - 62.6
   * - slow_hot_cm130
     - 10
     - 4.61
     - -1.47
     - 0.00
     - -52.9
     - 50.8
     - 2.0
     - 23.9
     - 1.55
     - 1.55
     - 0.62
     - 0.38
     - 0.61
     - 0.000
     - 1.199
     - 0.254
     - 0.18
     - 61.5
   * - slow_hot_en0p5
     - 10
     - 4.60
     - -1.54
     - 0.00
     - -53.5
     - 50.8
     - 2.0
     - 24.0
     - 2.02
     - 2.02
     - 0.63
     - 0.38
     - 0.61
     - 0.001
     - 1.198
     - 0.256
     - 0.18
     - 62.0
   * - slow_hot_en2
     - 10
     - 4.60
     - -1.54
     - 0.00
     - -53.5
     - 50.8
     - 2.0
     - 24.0
     - 1.29
     - 1.29
     - 0.61
     - 0.36
     - 0.61
     - 0.000
     - 1.198
     - 0.256
     - 0.19
     - 62.0
   * - fast_hot_cm120
     - 4
     - 4.77
     - -1.20
     - 0.00
     - -56.6
     - 45.1
     - 1.7
     - 21.3
     - 1.34
     - 1.34
     - 0.45
     - 0.31
     - 1.07
     - 0.009
     - 1.510
     - 0.598
     - 0.25
     - 68.2
   * - fast_hot_cm130
     - 4
     - 4.83
     - -1.05
     - 0.00
     - -56.6
     - 45.1
     - 1.7
     - 21.1
     - 1.34
     - 1.34
     - 0.45
     - 0.32
     - 1.07
     - 0.009
     - 1.514
     - 0.593
     - 0.25
     - 66.1
   * - fast_hot_en0p5
     - 4
     - 4.81
     - -1.12
     - 0.00
     - -56.7
     - 45.1
     - 1.7
     - 21.2
     - 1.90
     - 1.90
     - 0.45
     - 0.32
     - 1.07
     - 0.002
     - 1.512
     - 0.595
     - 0.25
     - 67.5
   * - fast_hot_en2
     - 4
     - 4.81
     - -1.12
     - 0.00
     - -56.7
     - 45.1
     - 1.7
     - 21.2
     - 1.08
     - 1.08
     - 0.45
     - 0.32
     - 1.07
     - 0.000
     - 1.512
     - 0.595
     - 0.27
     - 67.5
   * - ss_cold_low_cm120
     - 3
     - 5.12
     - -1.11
     - 0.00
     - -54.6
     - 43.9
     - 6.3
     - 21.2
     - 1.48
     - 1.48
     - 0.49
     - 0.31
     - 0.24
     - 0.004
     - 1.245
     - 0.147
     - 0.22
     - 65.3
   * - ss_cold_low_cm130
     - 3
     - 5.17
     - -0.94
     - 0.00
     - -53.2
     - 43.9
     - 6.3
     - 21.0
     - 1.48
     - 1.48
     - 0.49
     - 0.31
     - 0.24
     - 0.004
     - 1.248
     - 0.142
     - 0.22
     - 64.1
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
     - --
     - --
     - --

Rows held at fewer corners
--------------------------

These rows are judged only where the specification sets them, so the crossings
do not move them:

- ``noise`` at slow_hot: 118.98
- ``power`` at tt: 0.90
- ``offset`` at tt, 3sigma of 30 samples: -7.21 and 6.27

Misses
------

The run printed no missed row.
