Mismatch frames
===============

The frames in CI run without mismatch, so the margin that the slicer's offset takes from the least overdrive is not seen there. These runs repeat the 9% frames under fixed-seed mismatch at the extreme corners, and sample the slicer's offset at the same corners, so that the least overdrive and three offset sigmas can be compared at one corner. Every run also holds the nominal frame (no mismatch) beside its seeds. Seed N is ngspice's seed N, so every run can be repeated exactly.

Read from each run's netlist folder, slicer and threshold are simulated from their extracted layouts, and bias, rectifier and shaper from their schematics, with junction areas on every device and estimated wire loads.

Runs
----

Each line is one ``signoff sim`` command, run by ``make mismatch-frames`` into its own folder under ``build/mismatch/``. CPU is user and system time of every ngspice run of the command and of the frame measurement, 498 min 39 s in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Netlists
     - Command
     - CPU
   * - frame_fast_9
     - slow_cold
     - nominal and 10 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/mismatch.toml frame_fast_9 --corner slow_cold --samples 10 -j 11 --out build/mismatch/frame_fast_9/slow_cold``
     - 54 min 37 s
   * - frame_fast_9
     - fast_hot
     - nominal and 10 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/mismatch.toml frame_fast_9 --corner fast_hot --samples 10 -j 11 --out build/mismatch/frame_fast_9/fast_hot``
     - 54 min 40 s
   * - frame_fast_9
     - hot_rc_high
     - nominal and 10 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/mismatch.toml frame_fast_9 --corner hot_rc_high --samples 10 -j 11 --out build/mismatch/frame_fast_9/hot_rc_high``
     - 54 min 56 s
   * - frame_lp_9
     - slow_cold
     - nominal and 10 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/mismatch.toml frame_lp_9 --corner slow_cold --samples 10 -j 11 --out build/mismatch/frame_lp_9/slow_cold``
     - 99 min 29 s
   * - frame_lp_9
     - fast_hot
     - nominal and 10 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/mismatch.toml frame_lp_9 --corner fast_hot --samples 10 -j 11 --out build/mismatch/frame_lp_9/fast_hot``
     - 89 min 10 s
   * - frame_lp_9
     - hot_rc_high
     - nominal and 10 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/mismatch.toml frame_lp_9 --corner hot_rc_high --samples 10 -j 11 --out build/mismatch/frame_lp_9/hot_rc_high``
     - 89 min 37 s
   * - frame_fast_9_200mv
     - fast_hot
     - nominal and 10 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/mismatch.toml frame_fast_9_200mv --corner fast_hot --samples 10 -j 11 --out build/mismatch/frame_fast_9_200mv/fast_hot``
     - 51 min 23 s
   * - slicer_offset
     - slow_cold
     - 30 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted
     - ``signoff sim runs/mismatch.toml slicer_offset --corner slow_cold --samples 30 -j 11 --out build/mismatch/slicer_offset/slow_cold``
     - 2 min 12 s
   * - slicer_offset
     - fast_hot
     - 30 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted
     - ``signoff sim runs/mismatch.toml slicer_offset --corner fast_hot --samples 30 -j 11 --out build/mismatch/slicer_offset/fast_hot``
     - 1 min 49 s
   * - slicer_offset
     - hot_rc_high
     - 30 seeds
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted
     - ``signoff sim runs/mismatch.toml slicer_offset --corner hot_rc_high --samples 30 -j 11 --out build/mismatch/slicer_offset/hot_rc_high``
     - 47 s

Figures of each seed
--------------------

The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, and its chip is counted from the first chip after the preamble.

frame_fast_9
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Errors
     - Chips
     - Pulse-width error (%)
     - Least overdrive (mV)
     - At chip
     - Power (uW)
   * - slow_cold
     - nominal
     - 0
     - 32
     - 3.663
     - 11.778
     - 1
     - 16.0139
   * - slow_cold
     - 1
     - 0
     - 32
     - 3.647
     - 11.772
     - 1
     - 15.3777
   * - slow_cold
     - 2
     - 0
     - 32
     - 4.571
     - 11.796
     - 1
     - 16.0497
   * - slow_cold
     - 3
     - 0
     - 32
     - 3.027
     - 11.729
     - 1
     - 15.7026
   * - slow_cold
     - 4
     - 0
     - 32
     - 3.451
     - 11.749
     - 1
     - 16.449
   * - slow_cold
     - 5
     - 0
     - 32
     - 3.85
     - 11.796
     - 1
     - 16.2597
   * - slow_cold
     - 6
     - 0
     - 32
     - 3.6
     - 11.75
     - 1
     - 15.9715
   * - slow_cold
     - 7
     - 0
     - 32
     - 4.0
     - 11.794
     - 1
     - 16.601
   * - slow_cold
     - 8
     - 0
     - 32
     - 4.179
     - 11.81
     - 1
     - 16.114
   * - slow_cold
     - 9
     - 0
     - 32
     - 4.3
     - 11.758
     - 1
     - 15.6846
   * - slow_cold
     - 10
     - 0
     - 32
     - 4.258
     - 11.76
     - 1
     - 15.7986
   * - fast_hot
     - nominal
     - 0
     - 32
     - 1.338
     - 11.986
     - 25
     - 20.3768
   * - fast_hot
     - 1
     - 0
     - 32
     - 1.285
     - 11.981
     - 25
     - 19.8382
   * - fast_hot
     - 2
     - 0
     - 32
     - 2.149
     - 12.042
     - 25
     - 20.35
   * - fast_hot
     - 3
     - 0
     - 32
     - 1.474
     - 11.932
     - 25
     - 20.1256
   * - fast_hot
     - 4
     - 0
     - 32
     - 1.05
     - 11.971
     - 25
     - 20.7966
   * - fast_hot
     - 5
     - 0
     - 32
     - 1.502
     - 11.998
     - 25
     - 20.6386
   * - fast_hot
     - 6
     - 0
     - 32
     - 1.201
     - 11.981
     - 25
     - 20.3636
   * - fast_hot
     - 7
     - 0
     - 32
     - 1.702
     - 12.023
     - 25
     - 20.8937
   * - fast_hot
     - 8
     - 0
     - 32
     - 1.816
     - 12.033
     - 25
     - 20.4914
   * - fast_hot
     - 9
     - 0
     - 32
     - 1.75
     - 11.998
     - 25
     - 20.0241
   * - fast_hot
     - 10
     - 0
     - 32
     - 1.803
     - 12.015
     - 25
     - 20.1963
   * - hot_rc_high
     - nominal
     - 0
     - 32
     - 3.857
     - 9.986
     - 1
     - 16.4114
   * - hot_rc_high
     - 1
     - 0
     - 32
     - 3.851
     - 9.99
     - 1
     - 15.96
   * - hot_rc_high
     - 2
     - 0
     - 32
     - 4.899
     - 10.076
     - 1
     - 16.4168
   * - hot_rc_high
     - 3
     - 0
     - 32
     - 3.1
     - 9.909
     - 1
     - 16.1963
   * - hot_rc_high
     - 4
     - 0
     - 32
     - 3.549
     - 9.943
     - 1
     - 16.7419
   * - hot_rc_high
     - 5
     - 0
     - 32
     - 4.074
     - 10.044
     - 1
     - 16.6067
   * - hot_rc_high
     - 6
     - 0
     - 32
     - 3.789
     - 9.935
     - 1
     - 16.3868
   * - hot_rc_high
     - 7
     - 0
     - 32
     - 4.3
     - 10.04
     - 1
     - 16.8314
   * - hot_rc_high
     - 8
     - 0
     - 32
     - 4.442
     - 10.067
     - 1
     - 16.495
   * - hot_rc_high
     - 9
     - 0
     - 32
     - 4.454
     - 10.003
     - 1
     - 16.1447
   * - hot_rc_high
     - 10
     - 0
     - 32
     - 4.536
     - 10.012
     - 1
     - 16.2597

frame_lp_9
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Errors
     - Chips
     - Pulse-width error (%)
     - Least overdrive (mV)
     - At chip
     - Power (uW)
   * - slow_cold
     - nominal
     - 0
     - 16
     - 2.957
     - 12.963
     - 1
     - 8.4217
   * - slow_cold
     - 1
     - 0
     - 16
     - 2.84
     - 12.952
     - 1
     - 7.9721
   * - slow_cold
     - 2
     - 0
     - 16
     - 3.655
     - 12.96
     - 1
     - 8.5463
   * - slow_cold
     - 3
     - 0
     - 16
     - 2.44
     - 12.967
     - 1
     - 8.2211
   * - slow_cold
     - 4
     - 0
     - 16
     - 2.859
     - 12.954
     - 1
     - 8.7132
   * - slow_cold
     - 5
     - 0
     - 16
     - 3.0
     - 12.964
     - 1
     - 8.5479
   * - slow_cold
     - 6
     - 0
     - 16
     - 2.759
     - 12.957
     - 1
     - 8.3527
   * - slow_cold
     - 7
     - 0
     - 16
     - 3.16
     - 12.976
     - 1
     - 8.6996
   * - slow_cold
     - 8
     - 0
     - 16
     - 3.435
     - 12.982
     - 1
     - 8.4201
   * - slow_cold
     - 9
     - 0
     - 16
     - 3.278
     - 12.959
     - 1
     - 8.2213
   * - slow_cold
     - 10
     - 0
     - 16
     - 3.396
     - 12.951
     - 1
     - 8.3037
   * - fast_hot
     - nominal
     - 0
     - 16
     - 1.4
     - 13.51
     - 1
     - 10.9481
   * - fast_hot
     - 1
     - 0
     - 16
     - 1.594
     - 13.51
     - 1
     - 10.5737
   * - fast_hot
     - 2
     - 0
     - 16
     - 1.18
     - 13.543
     - 1
     - 10.9976
   * - fast_hot
     - 3
     - 0
     - 16
     - 2.097
     - 13.483
     - 1
     - 10.791
   * - fast_hot
     - 4
     - 0
     - 16
     - 1.602
     - 13.503
     - 1
     - 11.2403
   * - fast_hot
     - 5
     - 0
     - 16
     - 1.177
     - 13.516
     - 1
     - 11.1062
   * - fast_hot
     - 6
     - 0
     - 16
     - 1.559
     - 13.504
     - 1
     - 10.9125
   * - fast_hot
     - 7
     - 0
     - 16
     - 0.968
     - 13.53
     - 1
     - 11.199
   * - fast_hot
     - 8
     - 0
     - 16
     - 0.949
     - 13.537
     - 1
     - 10.9759
   * - fast_hot
     - 9
     - 0
     - 16
     - 1.087
     - 13.514
     - 1
     - 10.7094
   * - fast_hot
     - 10
     - 0
     - 16
     - 1.018
     - 13.529
     - 1
     - 10.8534
   * - hot_rc_high
     - nominal
     - 0
     - 16
     - 2.896
     - 11.254
     - 1
     - 8.7154
   * - hot_rc_high
     - 1
     - 0
     - 16
     - 2.782
     - 11.234
     - 1
     - 8.3983
   * - hot_rc_high
     - 2
     - 0
     - 16
     - 3.843
     - 11.255
     - 1
     - 8.786
   * - hot_rc_high
     - 3
     - 0
     - 16
     - 2.16
     - 11.235
     - 1
     - 8.5775
   * - hot_rc_high
     - 4
     - 0
     - 16
     - 2.62
     - 11.219
     - 1
     - 8.9413
   * - hot_rc_high
     - 5
     - 0
     - 16
     - 3.04
     - 11.261
     - 1
     - 8.8264
   * - hot_rc_high
     - 6
     - 0
     - 16
     - 2.661
     - 11.243
     - 1
     - 8.6741
   * - hot_rc_high
     - 7
     - 0
     - 16
     - 3.32
     - 11.273
     - 1
     - 8.9178
   * - hot_rc_high
     - 8
     - 0
     - 16
     - 3.561
     - 11.286
     - 1
     - 8.7277
   * - hot_rc_high
     - 9
     - 0
     - 16
     - 3.359
     - 11.255
     - 1
     - 8.5443
   * - hot_rc_high
     - 10
     - 0
     - 16
     - 3.46
     - 11.235
     - 1
     - 8.6351

frame_fast_9_200mv
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Errors
     - Chips
     - Pulse-width error (%)
     - Least overdrive (mV)
     - At chip
     - Power (uW)
   * - fast_hot
     - nominal
     - 0
     - 32
     - 1.15
     - 7.157
     - 27
     - 20.3158
   * - fast_hot
     - 1
     - 0
     - 32
     - 1.305
     - 7.206
     - 27
     - 19.7756
   * - fast_hot
     - 2
     - 0
     - 32
     - 2.6
     - 7.24
     - 27
     - 20.2781
   * - fast_hot
     - 3
     - 0
     - 32
     - 2.748
     - 7.145
     - 27
     - 20.0768
   * - fast_hot
     - 4
     - 0
     - 32
     - 1.601
     - 7.101
     - 27
     - 20.7425
   * - fast_hot
     - 5
     - 0
     - 32
     - 1.304
     - 7.168
     - 27
     - 20.5758
   * - fast_hot
     - 6
     - 0
     - 32
     - 1.37
     - 7.166
     - 27
     - 20.3004
   * - fast_hot
     - 7
     - 0
     - 32
     - 1.75
     - 7.189
     - 27
     - 20.824
   * - fast_hot
     - 8
     - 0
     - 32
     - 1.989
     - 7.237
     - 27
     - 20.4214
   * - fast_hot
     - 9
     - 0
     - 32
     - 1.65
     - 7.199
     - 27
     - 19.9589
   * - fast_hot
     - 10
     - 0
     - 32
     - 1.83
     - 7.206
     - 27
     - 20.129


Rows
----

The rows hold every sample, with the bounds of the whole-macro configuration. Their worst over the seeds is given as signoff judged it. The frame_fast_9_200mv rows are stretch rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Corner
     - Bound
     - Worst
     - Status
   * - fast_9pct_errors_mismatch
     - frame_fast_9
     - slow_cold
     - at most 0
     - 0 chips
     - met on the schematic
   * - fast_9pct_chips_mismatch
     - frame_fast_9
     - slow_cold
     - at least 32, at most 32
     - 32 chips
     - met on the schematic
   * - fast_9pct_pulse_width_error_mismatch
     - frame_fast_9
     - slow_cold
     - at most 15
     - 4.571 %
     - met on the schematic
   * - fast_9pct_least_overdrive_mismatch
     - frame_fast_9
     - slow_cold
     - at least 9
     - 11.73 mV
     - met on the schematic
   * - fast_9pct_errors_mismatch
     - frame_fast_9
     - fast_hot
     - at most 0
     - 0 chips
     - met on the schematic
   * - fast_9pct_chips_mismatch
     - frame_fast_9
     - fast_hot
     - at least 32, at most 32
     - 32 chips
     - met on the schematic
   * - fast_9pct_pulse_width_error_mismatch
     - frame_fast_9
     - fast_hot
     - at most 15
     - 2.149 %
     - met on the schematic
   * - fast_9pct_least_overdrive_mismatch
     - frame_fast_9
     - fast_hot
     - at least 9
     - 11.93 mV
     - met on the schematic
   * - fast_9pct_errors_mismatch
     - frame_fast_9
     - hot_rc_high
     - at most 0
     - 0 chips
     - met on the schematic
   * - fast_9pct_chips_mismatch
     - frame_fast_9
     - hot_rc_high
     - at least 32, at most 32
     - 32 chips
     - met on the schematic
   * - fast_9pct_pulse_width_error_mismatch
     - frame_fast_9
     - hot_rc_high
     - at most 15
     - 4.899 %
     - met on the schematic
   * - fast_9pct_least_overdrive_mismatch
     - frame_fast_9
     - hot_rc_high
     - at least 9
     - 9.909 mV
     - met on the schematic
   * - lp_9pct_errors_mismatch
     - frame_lp_9
     - slow_cold
     - at most 0
     - 0 chips
     - met on the schematic
   * - lp_9pct_chips_mismatch
     - frame_lp_9
     - slow_cold
     - at least 16, at most 16
     - 16 chips
     - met on the schematic
   * - lp_9pct_least_overdrive_mismatch
     - frame_lp_9
     - slow_cold
     - at least 9
     - 12.95 mV
     - met on the schematic
   * - lp_9pct_errors_mismatch
     - frame_lp_9
     - fast_hot
     - at most 0
     - 0 chips
     - met on the schematic
   * - lp_9pct_chips_mismatch
     - frame_lp_9
     - fast_hot
     - at least 16, at most 16
     - 16 chips
     - met on the schematic
   * - lp_9pct_least_overdrive_mismatch
     - frame_lp_9
     - fast_hot
     - at least 9
     - 13.48 mV
     - met on the schematic
   * - lp_9pct_errors_mismatch
     - frame_lp_9
     - hot_rc_high
     - at most 0
     - 0 chips
     - met on the schematic
   * - lp_9pct_chips_mismatch
     - frame_lp_9
     - hot_rc_high
     - at least 16, at most 16
     - 16 chips
     - met on the schematic
   * - lp_9pct_least_overdrive_mismatch
     - frame_lp_9
     - hot_rc_high
     - at least 9
     - 11.22 mV
     - met on the schematic
   * - fast_9pct_200mv_errors_mismatch
     - frame_fast_9_200mv
     - fast_hot
     - at most 0
     - 0 chips
     - met on the schematic
   * - fast_9pct_200mv_chips_mismatch
     - frame_fast_9_200mv
     - fast_hot
     - at least 32, at most 32
     - 32 chips
     - met on the schematic
   * - slicer_offset_sigma_corners
     - slicer_offset
     - slow_cold
     - at most 3
     - 1.679 mV
     - met on the schematic
   * - slicer_offset_sigma_corners
     - slicer_offset
     - fast_hot
     - at most 3
     - 1.715 mV
     - met on the schematic
   * - slicer_offset_sigma_corners
     - slicer_offset
     - hot_rc_high
     - at most 3
     - 1.707 mV
     - met on the schematic

Margin and offset
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - 3 sigma (mV)
     - Least overdrive over every seed (mV)
     - Frame
     - Least overdrive less 3 sigma (mV)
   * - slow_cold
     - 1.679
     - 5.04
     - 11.729
     - frame_fast_9, seed 3
     - 6.69
   * - fast_hot
     - 1.715
     - 5.14
     - 7.101
     - frame_fast_9_200mv, seed 4
     - 1.96
   * - hot_rc_high
     - 1.707
     - 5.12
     - 9.909
     - frame_fast_9, seed 3
     - 4.79

Every row was met at every corner.
