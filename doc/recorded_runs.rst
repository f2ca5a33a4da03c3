Recorded runs
=============

Five sets of runs are too long for CI. Each is a make target that calls ``signoff sim`` on its own configuration in ``runs/``, which CI never reads, and writes its table into ``doc/``. Every ``signoff sim`` command of a target writes into its own folder under ``build/``. The mismatch, range-toggle and amplitude configurations include the whole-macro configuration (the least-amplitude configuration through the amplitude one), so they simulate whatever it simulates (schematic or drawn core), and their tables name the netlists that were used. The crossing configuration holds its own corners, and simulates the drawn slicer and threshold from their extracted layouts, as the whole macro does.

A target exits non-zero when a row is missed, a run crashes, a figure is missing or a line of signoff's output cannot be read. The table is written in every case, with the missed rows and the failures listed under it.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Configuration
     - Table
     - CPU
     - Wall time at three jobs
   * - ``make crossings``
     - rectifier_op, threshold_tc, slicer_delay, shaper_crowbar and bias_currents, once at each of four crossings
     - ``runs/crossings.toml``
     - ``doc/crossings.rst``
     - 6 min
     - 5 min
   * - ``make mismatch-frames``
     - frame_fast_9 and frame_lp_9 at slow_cold, fast_hot and hot_rc_high, frame_fast_9_200mv at fast_hot, each nominal and with seeds 1 to 10, and slicer_offset with 30 seeds at the three corners
     - ``runs/mismatch.toml``
     - ``doc/mismatch_frames.rst``
     - 8 h 35 min
     - 3 h 15 min
   * - ``make range-toggle``
     - frame_toggle_to_lp and frame_toggle_to_fast at slow_cold and hot_rc_high
     - ``runs/range_toggle.toml``
     - ``doc/range_toggle.rst``
     - 19 min
     - 19 min
   * - ``make amplitude-sweep``
     - frame_fast_9's frame at 100, 150, 200, 300, 500, 700 and 1000 mV at the pin, at typical, slow_cold, fast_hot and hot_rc_high, 28 frames in one command
     - ``runs/amplitude.toml``
     - ``doc/amplitude_sweep.rst`` and ``doc/amplitude_sweep.dat``
     - 2 h 22 min
     - 50 min
   * - ``make least-amplitude``
     - frame_fast_9's frame at 100 mV at every corner without mismatch, then with seeds 1 to 10 at the corner of least overdrive and at the other corners of the sampled rows, each corner stepped to 150 and 200 mV until every seed holds
     - ``runs/least_amplitude.toml``
     - ``doc/least_amplitude.rst``
     - 2 h 15 min
     - 56 min

The crossing times were measured on the full run (90 s of CPU a crossing, most of it in rectifier_op). The range-toggle time was scaled from its trial on this 8-core machine, shared with other work, where frame_toggle_to_fast at hot_rc_high took 194 s of CPU, and each range-toggle command is a single run. A mismatch command runs the nominal frame and ten seeds on three jobs, in four rounds, and a low-power frame takes about 1.7 times as long as a fast one. The amplitude sweep's time was measured on its full run, 8521 s of CPU, with 278 to 342 s of ngspice analysis a frame. The mismatch times are scaled from the part of the set on the page, which took 4 h 29 min of CPU and 1 h 44 min of wall time: a fast frame with its ten seeds took 56 min of CPU and 21 min of wall time, the low-power frame 96 and 35 min, and the three offset runs together 4 and 6 min. The least-amplitude time was measured on its run, which stopped at 100 mV because every seed held there at both sampled corners: 1417 s of CPU for the four nominal frames and 3271 and 3427 s for the ten seeds at slow_cold and fast_hot. Each step up adds about 55 min of CPU and 21 min of wall time for each corner that has not held.

The sweep's frames at 300 and 200 mV are frame_fast_9 and frame_fast_9_200mv themselves, and the other five are copies with only the level changed (``make frames`` writes their envelopes). It gave zero errors from 100 to 500 mV at every corner. The 700 mV frame at slow_cold and the 1000 mV frames at slow_cold and hot_rc_high lost every chip. There env rises to between 1.28 and 1.61 V on the 1.62 V supply, and dout stops following the chips even though env still clears thr by 25 mV or more, so the upper edge of the input range is set by the slicer's input common mode at low supply, not by the threshold. The least overdrive held the 9 mV budget of the 300 mV rows only from 300 to 500 mV.

Release run
-----------

``signoff run --release`` was run once on each configuration outside CI, from commit bd7e44c (the
model bench, its fault and the empty pending list but for the datasheet, which was committed while
the run went on; later commits change only documents, the plot scripts and ``runs/``).

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Wall time
     - What it judged
   * - ``signoff/haste_slicer.toml``
     - SIGNOFF PASS
     - 27 min 46 s
     - lock; spec, 32 of 32 items (every row at every corner, on the extracted slicer and threshold); faults, 2 of 2 caught (swap_slicer_inputs by fast_30pct_errors, threshold_fast_plates_x10 by model_prbs_errors)
   * - ``signoff/slicer.toml``
     - SIGNOFF PASS
     - 10 s
     - lock, DRC, LVS, spec, faults (the pair-unit fault caught by LVS)
   * - ``signoff/threshold.toml``
     - SIGNOFF PASS
     - 8 s
     - lock, DRC, LVS, spec

The drawn blocks' checks are short as the run printed them: for the slicer DRC 5 s, LVS 1 s, spec 3 s
and faults 5 s, and for the threshold DRC 8 s, LVS 1 s and spec 2 s.

Options
-------

The targets take make variables, whose defaults are the full sets.

.. list-table::
   :header-rows: 1

   * - Variable
     - Target
     - Default
   * - ``SEEDS``
     - mismatch-frames
     - 10
   * - ``OFFSET_SAMPLES``
     - mismatch-frames
     - 30
   * - ``FRAMES``
     - mismatch-frames
     - frame_fast_9 frame_lp_9 frame_fast_9_200mv
   * - ``CORNERS``
     - mismatch-frames, range-toggle
     - slow_cold fast_hot hot_rc_high, and slow_cold hot_rc_high
   * - ``TOGGLES``
     - range-toggle
     - frame_toggle_to_lp frame_toggle_to_fast
   * - ``AMPLITUDES``
     - amplitude-sweep
     - 100 150 200 300 500 700 1000 (mV at the pin, each with its own bench)
   * - ``CORNERS``
     - amplitude-sweep
     - typical slow_cold fast_hot hot_rc_high
   * - ``RUNS``
     - mismatch-frames
     - empty, which runs every frame of ``FRAMES`` at each corner of ``CORNERS``. A list of frame:corner pairs replaces them.
   * - ``REASON``
     - mismatch-frames
     - empty. A set smaller than the full one needs it unless it is a trial, and the table gives it for each frame left out.
   * - ``AMPLITUDES``
     - least-amplitude
     - 100 150 200
   * - ``CORNERS``
     - least-amplitude
     - typical slow_cold fast_hot hot_rc_high, for the nominal frames (the seeds run at the corners of the sampled rows)
   * - ``SEEDS``
     - least-amplitude
     - 10
   * - ``JOBS``
     - every target
     - 3

A frame runs only at the corners of its own sampled rows in ``runs/mismatch.toml``, so frame_fast_9_200mv runs at fast_hot alone. A run with fewer seeds or offset samples writes its table as a trial and says so. The least-amplitude target fails when the corner of least overdrive has no sampled row. Its first run, with the rows at fast_hot alone, stopped there after the nominal frames (1519 s of CPU), because slow_cold had the least overdrive on the circuit with the slicer's own gate-line branch. The rows now sample slow_cold and fast_hot.

The mismatch page was last recorded on part of the full set, by this command, to keep the recording near four hours of CPU. Its table lists the frames left out with the reason. The target exits non-zero while the clock-recovery rows of frame_fast_9 and frame_lp_9 stand on the pending list, because those rows print no figure yet.

.. code-block:: sh

   make mismatch-frames RUNS="frame_fast_9:slow_cold frame_fast_9:fast_hot frame_fast_9:hot_rc_high frame_lp_9:hot_rc_high" \
       REASON="Not rerun on this circuit, to keep the recording near four hours of CPU. ..."

The full runs are started by the plain targets:

.. code-block:: sh

   make crossings
   make mismatch-frames
   make range-toggle
   make amplitude-sweep
   make least-amplitude

The range-toggle decks step lp through the macro pins' own 10 kohm driver with an ``alter`` of its source to a PWL, in a control block that runs before the frame's. The shared pin file is left exactly as the other decks use it.
