Crossings
=========

This file is written by ``crossings/table.py`` from ``make crossings``, which runs
``signoff run crossings/crossings.toml --only spec``: every row of
``signoff/hydrofilter.toml`` at the four locked corners and at the crossings of the
specification's ranges listed in ``crossings/crossings.toml``. The netlists it
simulated: bias.schematic.spice (bias), biquad1.schematic.spice (biquad1), biquad2.spice (biquad2, extracted by Magic), buffer.schematic.spice (buffer). signoff's own table labels this mix ``schematic``.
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
     - out cm V
     - sink margin V
     - model err %
     - model DR dB
   * - tt
     - 8
     - 5.05
     - -1.25
     - 0.00
     - -52.3
     - 48.1
     - 5.2
     - 14.7
     - 7.40
     - 1.358
     - 0.309
     - 0.16
     - 61.5
   * - slow_cold
     - 10
     - 5.06
     - -1.85
     - 0.04
     - -50.4
     - 49.7
     - 6.3
     - 13.3
     - 8.41
     - 1.218
     - 0.113
     - 0.14
     - 60.4
   * - slow_hot
     - 10
     - 4.61
     - -1.68
     - 0.00
     - -52.3
     - 52.2
     - 6.0
     - 12.3
     - 8.08
     - 1.143
     - 0.154
     - 0.16
     - 60.4
   * - fast_hot
     - 4
     - 4.73
     - -0.75
     - 0.00
     - -54.3
     - 48.1
     - 3.4
     - 16.0
     - 6.59
     - 1.472
     - 0.498
     - 0.20
     - 62.7
   * - ss_cold_low
     - 2
     - 5.15
     - -1.29
     - 0.00
     - -49.8
     - 46.4
     - 3.3
     - 19.4
     - 6.66
     - 1.183
     - 0.040
     - 0.16
     - 61.8
   * - ff_hot_lv_low
     - 4
     - 4.69
     - -0.78
     - 0.00
     - -52.6
     - 49.4
     - 3.6
     - 16.7
     - 6.59
     - 1.117
     - 0.143
     - 0.17
     - 62.0
   * - ff_hot_lv_high
     - 12
     - 4.74
     - -1.19
     - 0.00
     - -50.2
     - 51.7
     - 7.1
     - 9.7
     - 8.30
     - 1.152
     - 0.221
     - 0.15
     - 59.4
   * - ff_cold_high
     - 12
     - 5.22
     - -1.27
     - 0.00
     - -49.0
     - 48.0
     - 7.0
     - 10.0
     - 8.30
     - 1.584
     - 0.533
     - 0.16
     - 59.9
   * - sf_hot_lv
     - 9
     - 4.71
     - -0.88
     - 0.00
     - -50.7
     - 50.7
     - 5.6
     - 14.3
     - 7.28
     - 1.160
     - 0.134
     - 0.16
     - 60.5
   * - sf_cold_hv
     - 9
     - 5.17
     - -0.90
     - 0.00
     - -49.9
     - 47.2
     - 5.5
     - 14.5
     - 7.29
     - 1.595
     - 0.453
     - 0.17
     - 60.9
   * - fs_hot_lv
     - 6
     - 4.58
     - -1.59
     - 0.00
     - -52.8
     - 51.3
     - 4.1
     - 14.4
     - 7.47
     - 1.105
     - 0.173
     - 0.16
     - 61.6
   * - fs_cold_hv
     - 6
     - 5.15
     - -1.74
     - 0.00
     - -53.4
     - 47.0
     - 4.2
     - 14.7
     - 7.42
     - 1.537
     - 0.491
     - 0.16
     - 62.5
   * - sf_hot_lv_low
     - 5
     - 4.81
     - -0.68
     - 0.00
     - -51.3
     - 48.5
     - 4.1
     - 17.5
     - 6.42
     - 1.138
     - 0.087
     - 0.18
     - 61.8
   * - sf_hot_lv_high
     - 12
     - 4.67
     - -1.07
     - 0.00
     - -49.8
     - 52.2
     - 7.2
     - 11.0
     - 8.07
     - 1.175
     - 0.168
     - 0.15
     - 59.3
   * - sf_cold_hv_low
     - 5
     - 5.29
     - -0.64
     - 0.00
     - -51.7
     - 45.1
     - 4.0
     - 17.8
     - 6.41
     - 1.576
     - 0.413
     - 0.18
     - 62.5
   * - sf_cold_hv_high
     - 12
     - 5.12
     - -1.12
     - 0.00
     - -48.7
     - 48.6
     - 7.1
     - 11.1
     - 8.09
     - 1.608
     - 0.482
     - 0.15
     - 59.7
   * - fs_hot_lv_low
     - 2
     - 4.74
     - -1.31
     - 0.00
     - -53.8
     - 48.6
     - 2.6
     - 17.5
     - 6.55
     - 1.084
     - 0.126
     - 0.19
     - 63.1
   * - fs_hot_lv_high
     - 10
     - 4.67
     - -1.82
     - 0.00
     - -51.9
     - 51.8
     - 5.9
     - 11.0
     - 8.29
     - 1.121
     - 0.208
     - 0.19
     - 60.5
   * - fs_cold_hv_low
     - 2
     - 5.35
     - -1.42
     - 0.00
     - -54.9
     - 44.4
     - 3.0
     - 18.0
     - 6.50
     - 1.518
     - 0.450
     - 0.17
     - 64.2
   * - fs_cold_hv_high
     - 10
     - 5.26
     - -2.01
     - 0.00
     - -52.3
     - 47.5
     - 5.9
     - 11.3
     - 8.25
     - 1.552
     - 0.521
     - 0.15
     - 61.4
   * - tt_cm120
     - 8
     - 5.01
     - -1.21
     - 0.00
     - -52.2
     - 48.3
     - 5.1
     - 14.6
     - 7.40
     - 1.360
     - 0.311
     - 0.15
     - 61.4
   * - tt_cm130
     - 8
     - 5.08
     - -1.28
     - 0.00
     - -52.4
     - 48.0
     - 5.3
     - 14.8
     - 7.41
     - 1.356
     - 0.307
     - 0.17
     - 61.6
   * - tt_en0p5
     - 8
     - 5.05
     - -1.25
     - 0.00
     - -52.3
     - 48.1
     - 5.2
     - 14.7
     - 7.55
     - 1.358
     - 0.309
     - 0.16
     - 61.5
   * - tt_en2
     - 8
     - 5.05
     - -1.25
     - 0.00
     - -52.3
     - 48.1
     - 5.2
     - 14.7
     - 7.34
     - 1.358
     - 0.309
     - 0.16
     - 61.5
   * - slow_cold_cm120
     - 10
     - 5.02
     - -1.81
     - 0.01
     - -50.4
     - 49.8
     - 6.2
     - 13.2
     - 8.40
     - 1.220
     - 0.115
     - 0.13
     - 60.4
   * - slow_cold_cm130
     - 10
     - 5.08
     - -1.88
     - 0.06
     - -50.4
     - 49.6
     - 6.4
     - 13.4
     - 8.42
     - 1.217
     - 0.112
     - 0.14
     - 60.5
   * - slow_cold_en0p5
     - 10
     - 5.06
     - -1.85
     - 0.04
     - -50.4
     - 49.7
     - 6.3
     - 13.3
     - 8.52
     - 1.218
     - 0.113
     - 0.14
     - 60.4
   * - slow_cold_en2
     - 10
     - 5.06
     - -1.85
     - 0.04
     - -50.4
     - 49.7
     - 6.3
     - 13.3
     - 8.36
     - 1.218
     - 0.113
     - 0.14
     - 60.4
   * - slow_hot_cm120
     - 10
     - 4.58
     - -1.64
     - 0.00
     - -52.3
     - 52.3
     - 5.8
     - 12.2
     - 8.07
     - 1.145
     - 0.157
     - 0.14
     - 60.3
   * - slow_hot_cm130
     - 10
     - 4.64
     - -1.72
     - 0.00
     - -52.2
     - 52.1
     - 6.1
     - 12.3
     - 8.09
     - 1.141
     - 0.153
     - 0.15
     - 60.4
   * - slow_hot_en0p5
     - 10
     - 4.61
     - -1.68
     - 0.00
     - -52.3
     - 52.2
     - 6.0
     - 12.3
     - 8.20
     - 1.143
     - 0.154
     - 0.15
     - 60.4
   * - slow_hot_en2
     - 10
     - 4.61
     - -1.68
     - 0.00
     - -52.3
     - 52.2
     - 6.0
     - 12.3
     - 8.02
     - 1.143
     - 0.154
     - 0.15
     - 60.4
   * - fast_hot_cm120
     - 4
     - 4.68
     - -0.71
     - 0.00
     - -54.2
     - 48.2
     - 3.2
     - 15.9
     - 6.57
     - 1.475
     - 0.501
     - 0.19
     - 62.6
   * - fast_hot_cm130
     - 4
     - 4.77
     - -0.79
     - 0.00
     - -54.3
     - 48.0
     - 3.5
     - 16.1
     - 6.60
     - 1.470
     - 0.496
     - 0.19
     - 62.8
   * - fast_hot_en0p5
     - 4
     - 4.73
     - -0.75
     - 0.00
     - -54.3
     - 48.1
     - 3.4
     - 16.0
     - 6.82
     - 1.472
     - 0.498
     - 0.21
     - 62.7
   * - fast_hot_en2
     - 4
     - 4.73
     - -0.75
     - 0.00
     - -54.3
     - 48.1
     - 3.4
     - 16.0
     - 6.50
     - 1.472
     - 0.498
     - 0.22
     - 62.7
   * - ss_cold_low_cm120
     - 2
     - 5.11
     - -1.24
     - 0.00
     - -50.1
     - 46.6
     - 3.0
     - 19.2
     - 6.65
     - 1.186
     - 0.043
     - 0.15
     - 61.9
   * - ss_cold_low_cm130
     - 2
     - 5.19
     - -1.33
     - 0.00
     - -49.5
     - 46.3
     - 3.5
     - 19.5
     - 6.67
     - 1.181
     - 0.038
     - 0.16
     - 61.7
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

Rows held at fewer corners
--------------------------

These rows are judged only where the specification sets them, so the crossings
do not move them:

- ``noise`` at slow_hot: 127.30
- ``power`` at tt: 0.80
- ``offset`` at tt, 3sigma of 30 samples: -4.82 and 4.81

Misses
------

The run printed these misses::

    note: stretch row dynamic_range, missed on the schematic: 59.2848 dB (at least 60) at sf_hot_lv_high; 38 values from 59.285 to 64.157, 4 outside
