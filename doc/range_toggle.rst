Range toggle
============

A change of range switches only the slicer's tail and second-stage sinks, and both averagers stay charged, so a frame that follows a change of lp must be received like any other. These runs toggle lp through its 10 kohm driver 1 us before the carrier turns on, with a 20 ns edge, in both directions. Raising lp leads into the 9% low-power frame of frame_lp_9, and lowering it leads into the 9% fast frame of frame_fast_9. They run at slow_cold, for headroom, and at hot_rc_high, where the averager is slowest and the preamble leaves the most residue. Zero errors are expected, and the least overdrive is held to the frame rows' bound.

Read from each run's netlist folder, slicer and threshold are simulated from their extracted layouts, and bias, rectifier and shaper from their schematics, with junction areas on every device and estimated wire loads.

Runs
----

Each line is one ``signoff sim`` command, run by ``make range-toggle`` into its own folder under ``build/range_toggle/``. CPU is user and system time of the ngspice run and of the frame measurement, 26 min 24 s in all.

.. list-table::
   :header-rows: 1

   * - Direction
     - Corner
     - Netlists
     - Command
     - CPU
   * - frame_toggle_to_lp (fast to low-power, into frame_lp_9's frame)
     - slow_cold
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/range_toggle.toml frame_toggle_to_lp --corner slow_cold -j 2 --out build/range_toggle/frame_toggle_to_lp/slow_cold``
     - 8 min 14 s
   * - frame_toggle_to_lp (fast to low-power, into frame_lp_9's frame)
     - hot_rc_high
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/range_toggle.toml frame_toggle_to_lp --corner hot_rc_high -j 2 --out build/range_toggle/frame_toggle_to_lp/hot_rc_high``
     - 8 min 28 s
   * - frame_toggle_to_fast (low-power to fast, into frame_fast_9's frame)
     - slow_cold
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/range_toggle.toml frame_toggle_to_fast --corner slow_cold -j 2 --out build/range_toggle/frame_toggle_to_fast/slow_cold``
     - 4 min 50 s
   * - frame_toggle_to_fast (low-power to fast, into frame_fast_9's frame)
     - hot_rc_high
     - bias schematic, rectifier schematic, shaper schematic, slicer extracted, threshold extracted
     - ``signoff sim runs/range_toggle.toml frame_toggle_to_fast --corner hot_rc_high -j 2 --out build/range_toggle/frame_toggle_to_fast/hot_rc_high``
     - 4 min 52 s

Figures
-------

The time at which lp crossed mid-rail is read from each run, so that a run in which the pin did not move cannot pass for a toggle. The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, and its chip is counted from the first chip after the preamble.

.. list-table::
   :header-rows: 1

   * - Direction
     - Corner
     - lp at mid-rail (us)
     - Errors
     - Chips
     - Pulse-width error (%)
     - Least overdrive (mV)
     - At chip
     - Power (uW)
   * - frame_toggle_to_lp
     - slow_cold
     - 3.9477
     - 0
     - 16
     - 2.958
     - 12.957
     - 1
     - 8.4217
   * - frame_toggle_to_lp
     - hot_rc_high
     - 3.9477
     - 0
     - 16
     - 2.899
     - 11.228
     - 1
     - 8.7156
   * - frame_toggle_to_fast
     - slow_cold
     - 0.98516
     - 0
     - 32
     - 3.728
     - 11.663
     - 1
     - 16.0139
   * - frame_toggle_to_fast
     - hot_rc_high
     - 0.98518
     - 0
     - 32
     - 3.977
     - 9.781
     - 1
     - 16.4111

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Bound
     - Figure
     - Status
   * - toggle_to_lp_errors
     - slow_cold
     - at most 0
     - 0 chips
     - met on the schematic
   * - toggle_to_lp_chips
     - slow_cold
     - at least 16, at most 16
     - 16 chips
     - met on the schematic
   * - toggle_to_lp_least_overdrive
     - slow_cold
     - at least 9
     - 12.96 mV
     - met on the schematic
   * - toggle_to_lp_errors
     - hot_rc_high
     - at most 0
     - 0 chips
     - met on the schematic
   * - toggle_to_lp_chips
     - hot_rc_high
     - at least 16, at most 16
     - 16 chips
     - met on the schematic
   * - toggle_to_lp_least_overdrive
     - hot_rc_high
     - at least 9
     - 11.23 mV
     - met on the schematic
   * - toggle_to_fast_errors
     - slow_cold
     - at most 0
     - 0 chips
     - met on the schematic
   * - toggle_to_fast_chips
     - slow_cold
     - at least 32, at most 32
     - 32 chips
     - met on the schematic
   * - toggle_to_fast_least_overdrive
     - slow_cold
     - at least 9
     - 11.66 mV
     - met on the schematic
   * - toggle_to_fast_errors
     - hot_rc_high
     - at most 0
     - 0 chips
     - met on the schematic
   * - toggle_to_fast_chips
     - hot_rc_high
     - at least 32, at most 32
     - 32 chips
     - met on the schematic
   * - toggle_to_fast_least_overdrive
     - hot_rc_high
     - at least 9
     - 9.781 mV
     - met on the schematic

Every row was met.
