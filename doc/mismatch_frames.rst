Mismatch frames
===============

The frames in CI run without mismatch, so the margin that the slicer's offset takes from the least overdrive is not seen there. These runs repeat the 9% frames under fixed-seed mismatch at the extreme corners, and sample the slicer's offset at the same corners, so that the least overdrive and three offset sigmas can be compared at one corner. Every run also holds the nominal frame (no mismatch) beside its seeds. Seed N is ngspice's seed N, so every run can be repeated exactly.

Every figure below comes from the schematic, as the whole-macro configuration simulates it, with junction areas on every device and estimated wire loads. signoff reported every netlist as schematic (the netlist column of its values.csv).

This is a trial of the target on a reduced set (2 seeds, frame_fast_9 at fast_hot, and 30 offset samples). It proves the commands and the table only. The full set (10 seeds of frame_fast_9 and frame_lp_9 at slow_cold, fast_hot and hot_rc_high, frame_fast_9_200mv at fast_hot, and 30 offset samples at each corner) has not been run, and ``make mismatch-frames`` replaces this page with it.

Runs
----

Each line is one ``signoff sim`` command, run by ``make mismatch-frames`` into its own folder under ``build/mismatch/``. CPU is user and system time of every ngspice run of the command and of the frame measurement, 10 min 30 s in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Netlists
     - Command
     - CPU
   * - frame_fast_9
     - fast_hot
     - nominal and 2 seeds
     - schematic
     - ``signoff sim runs/mismatch.toml frame_fast_9 --corner fast_hot --samples 2 -j 3 --out build/mismatch/frame_fast_9/fast_hot``
     - 9 min 53 s
   * - slicer_offset
     - fast_hot
     - 30 seeds
     - schematic
     - ``signoff sim runs/mismatch.toml slicer_offset --corner fast_hot --samples 30 -j 3 --out build/mismatch/slicer_offset/fast_hot``
     - 37 s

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
   * - fast_hot
     - nominal
     - 0
     - 32
     - 1.281
     - 12.065
     - 25
     - 20.2506
   * - fast_hot
     - 1
     - 0
     - 32
     - 2.072
     - 12.129
     - 25
     - 19.6741
   * - fast_hot
     - 2
     - 0
     - 32
     - 1.05
     - 12.038
     - 25
     - 20.2465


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
     - 2.072 %
     - met on the schematic
   * - fast_9pct_least_overdrive_mismatch
     - frame_fast_9
     - fast_hot
     - at least 9
     - 12.04 mV
     - met on the schematic
   * - slicer_offset_sigma_corners
     - slicer_offset
     - fast_hot
     - at most 3
     - 1.716 mV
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
   * - fast_hot
     - 1.716
     - 5.15
     - 12.038
     - frame_fast_9, seed 2
     - 6.89

Every row was met at every corner.
