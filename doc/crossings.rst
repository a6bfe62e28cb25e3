Crossings
=========

This file is written by ``crossings/table.py`` from ``make crossings``, which runs
``signoff run crossings/crossings.toml --only spec``: every row of
``signoff/hydrofilter.toml`` at the four locked corners and at the crossings of the
specification's ranges listed in ``crossings/crossings.toml``. Netlists: schematic.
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
     - noise uV
     - reject dB
     - cm step %
     - cm kick %
     - start us
     - out cm V
   * - tt
     - 9
     - 4.99
     - -1.33
     - 0.00
     - --
     - --
     - 48.5
     - 2.7
     - 14.6
     - 7.44
     - 1.355
   * - slow_cold
     - 12
     - 5.28
     - -1.93
     - 0.29
     - --
     - --
     - 48.2
     - 3.2
     - 13.2
     - 8.44
     - 1.216
   * - slow_hot
     - 12
     - 4.82
     - -1.76
     - 0.09
     - --
     - 122.4
     - 50.8
     - 2.8
     - 12.1
     - 8.11
     - 1.140
   * - fast_hot
     - 5
     - 4.68
     - -0.83
     - 0.00
     - --
     - --
     - 48.3
     - 2.1
     - 15.8
     - 6.62
     - 1.469
   * - ss_cold_low
     - 3
     - 5.07
     - -1.36
     - 0.00
     - --
     - --
     - 46.8
     - 2.3
     - 19.3
     - 6.68
     - 1.180
   * - ff_hot_lv_low
     - 5
     - 4.64
     - -0.86
     - 0.00
     - --
     - --
     - 49.6
     - 2.3
     - 16.5
     - 6.63
     - 1.113
   * - ff_hot_lv_high
     - 13
     - 4.68
     - -1.27
     - 0.11
     - --
     - --
     - 52.2
     - 2.8
     - 9.8
     - 8.34
     - 1.149
   * - ff_cold_high
     - 13
     - 5.15
     - -1.36
     - 0.05
     - --
     - --
     - 48.5
     - 2.7
     - 10.0
     - 8.34
     - 1.582
   * - sf_hot_lv
     - 10
     - 4.67
     - -0.97
     - 0.00
     - --
     - --
     - 50.9
     - 2.7
     - 14.2
     - 7.32
     - 1.156
   * - sf_cold_hv
     - 10
     - 5.13
     - -0.98
     - 0.00
     - --
     - --
     - 47.4
     - 2.6
     - 14.4
     - 7.32
     - 1.592
   * - fs_hot_lv
     - 8
     - 4.72
     - -1.66
     - 0.00
     - --
     - --
     - 50.1
     - 2.2
     - 14.1
     - 7.49
     - 1.102
   * - fs_cold_hv
     - 8
     - 5.32
     - -1.82
     - 0.00
     - --
     - --
     - 45.9
     - 2.5
     - 14.5
     - 7.44
     - 1.534
   * - tt_cm120
     - 9
     - 4.95
     - -1.29
     - 0.00
     - --
     - --
     - 48.6
     - 2.5
     - 14.5
     - 7.43
     - 1.357
   * - tt_cm130
     - 9
     - 5.02
     - -1.36
     - 0.00
     - --
     - --
     - 48.4
     - 2.8
     - 14.6
     - 7.44
     - 1.353
   * - tt_en0p5
     - 9
     - 4.99
     - -1.33
     - 0.00
     - --
     - --
     - 48.5
     - 2.7
     - 14.6
     - 7.58
     - 1.355
   * - tt_en2
     - 9
     - 4.99
     - -1.33
     - 0.00
     - --
     - --
     - 48.5
     - 2.7
     - 14.6
     - 7.37
     - 1.355
   * - slow_cold_cm120
     - 12
     - 5.24
     - -1.89
     - 0.25
     - --
     - --
     - 48.3
     - 3.0
     - 13.1
     - 8.43
     - 1.218
   * - slow_cold_cm130
     - 11
     - 4.99
     - -1.96
     - 0.26
     - --
     - --
     - 50.1
     - 3.1
     - 13.3
     - 8.45
     - 1.214
   * - slow_cold_en0p5
     - 12
     - 5.28
     - -1.93
     - 0.29
     - --
     - --
     - 48.2
     - 3.2
     - 13.2
     - 8.54
     - 1.216
   * - slow_cold_en2
     - 12
     - 5.28
     - -1.93
     - 0.29
     - --
     - --
     - 48.2
     - 3.2
     - 13.2
     - 8.38
     - 1.216
   * - slow_hot_cm120
     - 12
     - 4.78
     - -1.71
     - 0.06
     - --
     - --
     - 50.9
     - 2.6
     - 12.0
     - 8.10
     - 1.142
   * - slow_hot_cm130
     - 11
     - 4.55
     - -1.80
     - 0.07
     - --
     - --
     - 52.7
     - 2.8
     - 12.2
     - 8.13
     - 1.137
   * - slow_hot_en0p5
     - 12
     - 4.82
     - -1.76
     - 0.09
     - --
     - --
     - 50.8
     - 2.8
     - 12.1
     - 8.23
     - 1.140
   * - slow_hot_en2
     - 12
     - 4.82
     - -1.76
     - 0.09
     - --
     - --
     - 50.7
     - 2.8
     - 12.1
     - 8.05
     - 1.140
   * - fast_hot_cm120
     - 6
     - 4.84
     - -0.78
     - 0.00
     - --
     - --
     - 47.1
     - 2.0
     - 15.7
     - 6.60
     - 1.472
   * - fast_hot_cm130
     - 5
     - 4.72
     - -0.87
     - 0.00
     - --
     - --
     - 48.2
     - 2.2
     - 15.9
     - 6.63
     - 1.466
   * - fast_hot_en0p5
     - 5
     - 4.68
     - -0.83
     - 0.00
     - --
     - --
     - 48.3
     - 2.1
     - 15.8
     - 6.85
     - 1.469
   * - fast_hot_en2
     - 5
     - 4.68
     - -0.83
     - 0.00
     - --
     - --
     - 48.3
     - 2.1
     - 15.8
     - 6.53
     - 1.469
   * - ss_cold_low_cm120
     - 4
     - 5.22
     - -1.31
     - 0.00
     - --
     - --
     - 45.7
     - 2.0
     - 19.1
     - 6.67
     - 1.183
   * - ss_cold_low_cm130
     - 3
     - 5.10
     - -1.41
     - 0.00
     - --
     - --
     - 46.7
     - 2.5
     - 19.4
     - 6.69
     - 1.177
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

Misses
------

The run printed these misses::

    SIGNOFF FAIL crossings (not signed off): 0 passed; failed: spec; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
