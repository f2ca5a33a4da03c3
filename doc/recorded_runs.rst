Recorded runs
=============

Six sets of runs are too long for CI. Each is a make target that calls ``signoff sim`` on its own configuration in ``runs/``, which CI never reads, and writes its table into ``doc/``. Every ``signoff sim`` command of a target writes into its own folder under ``build/``. The mismatch, range-toggle and amplitude configurations include the whole-macro configuration, so they simulate whatever it simulates (schematic or drawn core), and their tables name the netlists that were used. The crossing configuration holds its own corners, and simulates the drawn slicer and threshold from their extracted layouts, as the whole macro does.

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
     - the 9% frames of both ranges with the clock recovery co-simulated, at 100, 150, 200, 300, 500, 700 and 1000 mV at the pin, at typical, slow_cold, fast_hot and hot_rc_high, 56 frames in one command
     - ``runs/amplitude.toml``
     - ``doc/amplitude_sweep.rst``, ``doc/amplitude_sweep.dat`` and ``doc/amplitude_sweep_lp.dat``
     - 13 h 30 min (estimate)
     - 4 h 30 min (estimate)
   * - ``make least-amplitude``
     - the same frames with seeds 1 to 10 at each range's corner of least overdrive, from 100 mV up through 150, 200 and 300 mV until both ranges are usable at every seed
     - ``runs/amplitude.toml``
     - ``doc/least_amplitude.rst``
     - 3 h 4 min at 100 mV, the one amplitude run
     - 57 min at five jobs
   * - ``make greatest-amplitude``
     - as least-amplitude, from 1000 mV down through 700, 500 and 300 mV
     - ``runs/amplitude.toml``
     - ``doc/greatest_amplitude.rst``
     - 3 h 10 min at 1000 mV, the one amplitude run
     - 57 min at five jobs

The crossing times were measured on the full run (90 s of CPU a crossing, most of it in rectifier_op). The range-toggle time was scaled from its trial on this 8-core machine, shared with other work, where frame_toggle_to_fast at hot_rc_high took 194 s of CPU, and each range-toggle command is a single run. A mismatch command runs the nominal frame and ten seeds on three jobs, in four rounds, and a low-power frame takes about 1.7 times as long as a fast one. The amplitude estimates are scaled from trials on this 8-core machine, shared with other work. In ``make amplitude-sweep AMPLITUDES=1000 CORNERS=typical JOBS=1``, on the slicer with the mirror-loaded first stage, the 1 V frames took 619 s of ngspice analysis in the fast range and 1043 s in the low-power range, 30 min 28 s of CPU for both with the frame measurement. In the least-amplitude trial on the folded-cascode slicer, each fast seed took about 8 min of CPU at 100 mV (427 to 472 s of analysis) and in the greatest-amplitude trial about 12.5 min at 1 V. A fast frame with the clock recovery is therefore taken at about 10 min of CPU and a low-power one at about 19 min, and the sweep is 28 frames of each. Under mismatch signoff runs the nominal frame only for a bench with rows of its own, so a least- or greatest-amplitude step runs ten seeds of each range (and the nominal frames at 300 mV), on three jobs in four rounds, and the target runs one to four steps.

At 300 mV the sweep's frames are frame_fast_9 and frame_lp_9 themselves. At the other amplitudes they are the decks ``benches/frame_fast_9_cdr_NNNmv.sp`` and ``benches/frame_lp_9_cdr_NNNmv.sp``, copies with only the level changed (``make frames`` writes their envelopes), which include the clock recovery as the two sign-off frames do. frame_fast_9_200mv and frame_fast_9_1000mv of CI are frames without it, so the sweep does not use them. A frame, and a seed under mismatch, is usable when it meets the bounds of the 300 mV frame's own rows: no chip error, every chip counted, pulse-width error at most 15%, at most one short pulse, no recovered-chip error and every chip compared. The low-power frame has no pulse-width row of its own, and takes the fast frame's.

The least- and greatest-amplitude targets take each range's corner of least overdrive from the sweep's data files, at the first amplitude they try (100 mV for the least, 1000 mV for the greatest). A corner whose frame there was not usable ranks first. ``CORNER`` with ``REASON`` names the corner instead, and the page gives the reason. A step tries every range at its corner, and the search stops at the first amplitude that is usable at every seed in both ranges. ``signoff sim`` takes no single sample, so a trial needs at least two seeds.

The amplitude pages in ``doc/`` are runs on the folded first stage, all five blocks extracted. The sweep ran at 100 and 1000 mV only (``make amplitude-sweep AMPLITUDES="100 1000" JOBS=8``), 16 frames, from 14:14 to 15:36 on this 8-core machine; its page counts it as a trial, and the other five amplitudes have not been run. Its 552 min of CPU are mostly the frame measurement of that commit, which read the waveform in quadratic time (about 700 s a fast frame and over half an hour a low-power one, design note "Frame measurement slower than the frame it measures"); the frames' own analysis was about 8 to 15 minutes each. The least- and greatest-amplitude runs each took one amplitude, 10 seeds in both ranges, on five jobs side by side, beside the sweep's last measurements for their first 20 minutes: least-amplitude at 100 mV, 184 min 26 s of CPU in 57 min, and greatest-amplitude at 1000 mV, 190 min 07 s in 57 min. Both named their corner with ``CORNER`` and ``REASON``, fast_hot and slow_cold, the corners of least overdrive at 100 and 1000 mV in the sweep's run, read from its waveforms with the fixed measurement while the sweep's own measurement was still running; the sweep's page, written later, gives the same figures. Both targets exit non-zero when no amplitude tried is usable, when a run fails, or when a row of the whole-macro configuration is missed on a nominal run.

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
   * - ``RANGES``
     - amplitude-sweep, least-amplitude, greatest-amplitude
     - fast lp
   * - ``RUNS``
     - mismatch-frames
     - empty, which runs every frame of ``FRAMES`` at each corner of ``CORNERS``. A list of frame:corner pairs replaces them.
   * - ``REASON``
     - mismatch-frames
     - empty. A set smaller than the full one needs it unless it is a trial, and the table gives it for each frame left out.
   * - ``AMPLITUDES``
     - least-amplitude, greatest-amplitude
     - 100 150 200 300, and 1000 700 500 300
   * - ``SEEDS``
     - least-amplitude, greatest-amplitude
     - 10
   * - ``CORNER``, ``REASON``
     - least-amplitude, greatest-amplitude
     - empty, which takes the corner from the sweep's data. A corner named needs its reason.
   * - ``JOBS``
     - every target
     - 3

A frame runs only at the corners of its own sampled rows in ``runs/mismatch.toml``, so frame_fast_9_200mv runs at fast_hot alone. A run with fewer seeds, amplitudes, corners or ranges than the full set writes its table as a trial and says so.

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
   make greatest-amplitude

The range-toggle decks step lp through the macro pins' own 10 kohm driver with an ``alter`` of its source to a PWL, in a control block that runs before the frame's. The shared pin file is left exactly as the other decks use it.
