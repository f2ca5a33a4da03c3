Amplitude sweep
===============

The specification states its frames at 300 mV at the pin and holds 200 mV as a stretch case. This sweep runs frame_fast_9's frame (fast range, 9% index, the preamble and the 32 counted chips of every fast frame) at 100, 150, 200, 300, 500, 700 and 1000 mV at the pin, at typical, slow_cold, fast_hot and hot_rc_high, without mismatch. The amplitude is the carrier's high level at the pin, where the 50 ohm source is scaled by an ac run of each deck to deliver it. At 300 and 200 mV the frames are frame_fast_9 and frame_fast_9_200mv of the whole-macro configuration, and the other amplitudes are copies of frame_fast_9 with only the level changed.

Read from each run's netlist folder, slicer and threshold are simulated from their extracted layouts, and bias, rectifier and shaper from their schematics, with junction areas on every device and estimated wire loads.

Input range
-----------

From 100 to 500 mV, the sweep's amplitudes gave zero errors in 32 counted chips at every corner. The lower edge was not reached at 100 mV. The upper edge lies between 500 and 700 mV.

From 300 to 500 mV, the sweep's amplitudes also held a least overdrive of at least 9 mV at every corner, the budget of the 300 mV frame's row for three offset sigmas.

Run
---

The sweep is one ``signoff sim`` command, run by ``make amplitude-sweep`` into ``build/amplitude/`` on 3 jobs:

.. code-block:: sh

   signoff sim runs/amplitude.toml frame_fast_9_100mv frame_fast_9_150mv frame_fast_9_200mv frame_fast_9 frame_fast_9_500mv frame_fast_9_700mv frame_fast_9_1000mv --corner typical,slow_cold,fast_hot,hot_rc_high -j 3 --out build/amplitude

Its CPU time, user and system of every ngspice run and frame measurement, was 142 min 01 s. The table gives each run's transient analysis time as ngspice printed it.

Figures
-------

A frame is met when it has zero errors and counts all 32 chips. The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, so a negative value puts env on the wrong side of thr. Its chip is counted from the first chip after the preamble.

.. list-table::
   :header-rows: 1

   * - Amplitude (mV)
     - Bench
     - Corner
     - Errors
     - Chips
     - Least overdrive (mV)
     - At chip
     - Pulse-width error (%)
     - Analysis (s)
     - Verdict
   * - 100
     - frame_fast_9_100mv
     - typical
     - 0
     - 32
     - 2.53
     - 3
     - 1.822
     - 283
     - met
   * - 100
     - frame_fast_9_100mv
     - slow_cold
     - 0
     - 32
     - 2.881
     - 3
     - 6.148
     - 294
     - met
   * - 100
     - frame_fast_9_100mv
     - fast_hot
     - 0
     - 32
     - 1.653
     - 27
     - 1.541
     - 287
     - met
   * - 100
     - frame_fast_9_100mv
     - hot_rc_high
     - 0
     - 32
     - 2.316
     - 3
     - 2.749
     - 285
     - met
   * - 150
     - frame_fast_9_150mv
     - typical
     - 0
     - 32
     - 5.291
     - 3
     - 2.0
     - 309
     - met
   * - 150
     - frame_fast_9_150mv
     - slow_cold
     - 0
     - 32
     - 5.063
     - 1
     - 6.769
     - 311
     - met
   * - 150
     - frame_fast_9_150mv
     - fast_hot
     - 0
     - 32
     - 4.484
     - 27
     - 1.447
     - 306
     - met
   * - 150
     - frame_fast_9_150mv
     - hot_rc_high
     - 0
     - 32
     - 4.511
     - 1
     - 3.2
     - 288
     - met
   * - 200
     - frame_fast_9_200mv
     - typical
     - 0
     - 32
     - 7.598
     - 1
     - 2.151
     - 312
     - met
   * - 200
     - frame_fast_9_200mv
     - slow_cold
     - 0
     - 32
     - 7.302
     - 1
     - 4.543
     - 322
     - met
   * - 200
     - frame_fast_9_200mv
     - fast_hot
     - 0
     - 32
     - 7.157
     - 27
     - 1.15
     - 283
     - met
   * - 200
     - frame_fast_9_200mv
     - hot_rc_high
     - 0
     - 32
     - 6.342
     - 1
     - 3.396
     - 280
     - met
   * - 300
     - frame_fast_9
     - typical
     - 0
     - 32
     - 12.326
     - 1
     - 2.405
     - 284
     - met
   * - 300
     - frame_fast_9
     - slow_cold
     - 0
     - 32
     - 11.778
     - 1
     - 3.663
     - 282
     - met
   * - 300
     - frame_fast_9
     - fast_hot
     - 0
     - 32
     - 11.986
     - 25
     - 1.338
     - 278
     - met
   * - 300
     - frame_fast_9
     - hot_rc_high
     - 0
     - 32
     - 9.986
     - 1
     - 3.857
     - 332
     - met
   * - 500
     - frame_fast_9_500mv
     - typical
     - 0
     - 32
     - 21.797
     - 1
     - 2.998
     - 289
     - met
   * - 500
     - frame_fast_9_500mv
     - slow_cold
     - 0
     - 32
     - 20.749
     - 1
     - 6.459
     - 296
     - met
   * - 500
     - frame_fast_9_500mv
     - fast_hot
     - 0
     - 32
     - 21.47
     - 25
     - 2.053
     - 284
     - met
   * - 500
     - frame_fast_9_500mv
     - hot_rc_high
     - 0
     - 32
     - 17.173
     - 1
     - 4.7
     - 281
     - met
   * - 700
     - frame_fast_9_700mv
     - typical
     - 0
     - 32
     - 31.146
     - 1
     - 3.698
     - 286
     - met
   * - 700
     - frame_fast_9_700mv
     - slow_cold
     - 32
     - 32
     - 31.213
     - 1
     - 100.0
     - 342
     - **missed**
   * - 700
     - frame_fast_9_700mv
     - fast_hot
     - 0
     - 32
     - 30.598
     - 25
     - 2.652
     - 332
     - met
   * - 700
     - frame_fast_9_700mv
     - hot_rc_high
     - 0
     - 32
     - 24.004
     - 1
     - 5.65
     - 335
     - met
   * - 1000
     - frame_fast_9_1000mv
     - typical
     - 0
     - 32
     - 45.167
     - 1
     - 9.079
     - 311
     - met
   * - 1000
     - frame_fast_9_1000mv
     - slow_cold
     - 32
     - 32
     - 25.122
     - 1
     - 100.0
     - 315
     - **missed**
   * - 1000
     - frame_fast_9_1000mv
     - fast_hot
     - 0
     - 32
     - 42.95
     - 25
     - 3.54
     - 308
     - met
   * - 1000
     - frame_fast_9_1000mv
     - hot_rc_high
     - 32
     - 32
     - 31.685
     - 1
     - 100.0
     - 283
     - **missed**

The figures are also written to ``doc/amplitude_sweep.dat``, from which ``make plots`` draws the errors and the least overdrive against the amplitude.

.. image:: amplitude_sweep.png

The following rows were missed:

- 700 mV (frame_fast_9_700mv) at slow_cold: 32 errors in 32 chips
- 1000 mV (frame_fast_9_1000mv) at slow_cold: 32 errors in 32 chips
- 1000 mV (frame_fast_9_1000mv) at hot_rc_high: 32 errors in 32 chips

