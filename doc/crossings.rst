Crossings
=========

The locked corners pair each process extreme with one extreme of the resistors and capacitors. The specification's ranges also allow crossings that no locked corner reaches, and each block's shortest testbench is run once at each of them, outside CI. They put the fastest averager against the slowest transistors, fast transistors at the lowest supply against the fastest averager, and the passives alone at both extremes against typical transistors.

Read from each run's netlist folder, slicer and threshold are simulated from their extracted layouts, and bias, rectifier and shaper from their schematics, with junction areas on every device and estimated wire loads. The rows are the block rows of the whole-macro configuration with the same bounds. The averager time constants are held to the rows of the first three locked corners (8 us and 20 us with a spread of -27% to +35%) at every crossing, because the rows with wider bounds belong to hot_rc_high alone.

Runs
----

Each crossing is one ``signoff sim`` command, run by ``make crossings`` into its own folder under ``build/crossings/``. CPU is user and system time of every ngspice run of the command, 8 min 42 s in all.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Command
     - CPU
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - ``signoff sim runs/crossings.toml rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents --corner ss_cold_rc_low -j 4 --out build/crossings/ss_cold_rc_low``
     - 2 min 06 s
   * - ff_hot_low_vdd_rc_low
     - ff
     - 1.62 V
     - 125 C
     - low
     - ``signoff sim runs/crossings.toml rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents --corner ff_hot_low_vdd_rc_low -j 4 --out build/crossings/ff_hot_low_vdd_rc_low``
     - 2 min 11 s
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low
     - ``signoff sim runs/crossings.toml rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents --corner tt_rc_low -j 4 --out build/crossings/tt_rc_low``
     - 2 min 08 s
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high
     - ``signoff sim runs/crossings.toml rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents --corner tt_rc_high -j 4 --out build/crossings/tt_rc_high``
     - 2 min 16 s

Results
-------

Each cell gives the figure in the row's unit and whether signoff found the row met at that crossing. A missed row is set in bold.

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - Unit
     - ss_cold_rc_low
     - ff_hot_low_vdd_rc_low
     - tt_rc_low
     - tt_rc_high
   * - follower_gate_headroom (rectifier_op.prect_vsd_mv)
     - at least 200
     - mV
     - 270.1, met
     - 612.5, met
     - 602.9, met
     - 561.7, met
   * - slicer_tail_headroom (rectifier_op.tail_margin_mv)
     - at least 100
     - mV
     - 114.9, met
     - 110.2, met
     - 119, met
     - 152.2, met
   * - slicer_pair_headroom (rectifier_op.pair_vds_300_mv)
     - at least 100
     - mV
     - 213.9, met
     - 500.5, met
     - 507.3, met
     - 472.8, met
   * - envelope_step_300mv (rectifier_op.step_300_mv)
     - at least 38
     - mV
     - 40.91, met
     - 39.41, met
     - 40.53, met
     - 41.45, met
   * - envelope_step_200mv (rectifier_op.step_200_mv)
     - at least 25
     - mV
     - 26.31, met
     - 25.07, met
     - 25.9, met
     - 26.58, met
   * - hold_decay_slew (rectifier_op.decay_v_per_us)
     - at least 0.8
     - V/us
     - 1.029, met
     - 1.004, met
     - 1.024, met
     - 0.8583, met
   * - threshold_tau_fast (threshold_tc.tau_fast_us)
     - 5.84 to 10.8
     - us
     - 6.122, met
     - 7.025, met
     - 6.455, met
     - 10.62, met
   * - threshold_tau_lp (threshold_tc.tau_lp_us)
     - 14.6 to 27
     - us
     - 15.13, met
     - 17.48, met
     - 16.03, met
     - 26.62, met
   * - selector_on_resistance (threshold_tc.ron_worst_kohm)
     - at most 1000
     - kohm
     - 26.43, met
     - 1.656, met
     - 2.93, met
     - 2.824, met
   * - slicer_delay_10mv (slicer_delay.delay_fast_10mv_worst_ns)
     - at most 100
     - ns
     - 85.03, met
     - 89.97, met
     - 87.06, met
     - 87.03, met
   * - shaper_mean_current_fast (shaper_crowbar.mean_fast_ua)
     - at most 0.5
     - uA
     - 0.0154, met
     - 0.1148, met
     - 0.01791, met
     - 0.0176, met
   * - shaper_mean_current_lp (shaper_crowbar.mean_lp_ua)
     - at most 0.2
     - uA
     - 0.005953, met
     - 0.04593, met
     - 0.008913, met
     - 0.009126, met
   * - bias_unit_current_fast (bias_currents.nunit_fast_ua)
     - 0.4 to 0.6
     - uA
     - 0.4948, met
     - 0.4997, met
     - 0.4977, met
     - 0.498, met
   * - bias_unit_current_lp (bias_currents.nunit_lp_ua)
     - 0.4 to 0.6
     - uA
     - 0.493, met
     - 0.4982, met
     - 0.4958, met
     - 0.4958, met

Every row was met at every crossing.
