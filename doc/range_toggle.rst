Range toggle
============

A change of range switches only the slicer's tail and second-stage sinks, and both averagers stay charged, so a frame that follows a change of lp must be received like any other. These runs toggle lp through its 10 kohm driver 1 us before the carrier turns on, with a 20 ns edge, in both directions. Raising lp leads into the 9% low-power frame of frame_lp_9, and lowering it leads into the 9% fast frame of frame_fast_9. They run at slow_cold, for headroom, and at hot_rc_high, where the averager is slowest and the preamble leaves the most residue. Zero errors are expected, and the least overdrive is held to the frame rows' bound.

Every figure below comes from the schematic, as the whole-macro configuration simulates it, with junction areas on every device and estimated wire loads. signoff reported every netlist as schematic (the netlist column of its values.csv).

This is a trial of the target on one run (frame_toggle_to_fast at hot_rc_high). It proves the decks, the commands and the table only. The other runs (both directions at slow_cold and hot_rc_high) have not been made, and ``make range-toggle`` replaces this page with all of them.

Runs
----

Each line is one ``signoff sim`` command, run by ``make range-toggle`` into its own folder under ``build/range_toggle/``. CPU is user and system time of the ngspice run and of the frame measurement, 3 min 14 s in all.

.. list-table::
   :header-rows: 1

   * - Direction
     - Corner
     - Netlists
     - Command
     - CPU
   * - frame_toggle_to_fast (low-power to fast, into frame_fast_9's frame)
     - hot_rc_high
     - schematic
     - ``signoff sim runs/range_toggle.toml frame_toggle_to_fast --corner hot_rc_high -j 3 --out build/range_toggle/frame_toggle_to_fast/hot_rc_high``
     - 3 min 14 s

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
   * - frame_toggle_to_fast
     - hot_rc_high
     - 0.9851
     - 0
     - 32
     - 3.484
     - 10.352
     - 1
     - 16.2936

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Bound
     - Figure
     - Status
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
     - 10.35 mV
     - met on the schematic

Every row was met.
