Crossings
=========

The locked corners pair each process extreme with one extreme of the resistors and capacitors. The specification's ranges also allow crossings that no locked corner reaches, and each block's shortest testbench is run once at each of them, outside CI. They put the fastest averager against the slowest transistors, fast transistors at the lowest supply against the fastest averager, and the passives alone at both extremes against typical transistors.

Every figure below comes from the block schematics, with junction areas on every device and estimated wire loads, and signoff reported the netlists as schematic (the netlist column of its values.csv). The rows are the block rows of the whole-macro configuration with the same bounds. The averager time constants are held to the rows of the first three locked corners (8 us and 20 us with a spread of -27% to +35%) at every crossing, because the rows with wider bounds belong to hot_rc_high alone.

Runs
----

Each crossing is one ``signoff sim`` command, run by ``make crossings`` into its own folder under ``build/crossings/``. CPU is user and system time of every ngspice run of the command, 6 min 11 s in all.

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
     - ``signoff sim runs/crossings.toml rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents --corner ss_cold_rc_low -j 3 --out build/crossings/ss_cold_rc_low``
     - 1 min 30 s
   * - ff_hot_low_vdd_rc_low
     - ff
     - 1.62 V
     - 125 C
     - low
     - ``signoff sim runs/crossings.toml rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents --corner ff_hot_low_vdd_rc_low -j 3 --out build/crossings/ff_hot_low_vdd_rc_low``
     - 1 min 34 s
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low
     - ``signoff sim runs/crossings.toml rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents --corner tt_rc_low -j 3 --out build/crossings/tt_rc_low``
     - 1 min 36 s
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high
     - ``signoff sim runs/crossings.toml rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents --corner tt_rc_high -j 3 --out build/crossings/tt_rc_high``
     - 1 min 32 s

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
     - 612.4, met
     - 602.9, met
     - 561.7, met
   * - slicer_tail_headroom (rectifier_op.tail_margin_mv)
     - at least 100
     - mV
     - 114.5, met
     - 110, met
     - 118.6, met
     - 151.9, met
   * - slicer_pair_headroom (rectifier_op.pair_vds_300_mv)
     - at least 100
     - mV
     - 215.8, met
     - 502.3, met
     - 509.2, met
     - 474.4, met
   * - envelope_step_300mv (rectifier_op.step_300_mv)
     - at least 38
     - mV
     - 40.47, met
     - 39.01, met
     - 40.1, met
     - 41.19, met
   * - envelope_step_200mv (rectifier_op.step_200_mv)
     - at least 25
     - mV
     - 25.9, met
     - **24.69, missed**
     - 25.5, met
     - 26.36, met
   * - hold_decay_slew (rectifier_op.decay_v_per_us)
     - at least 0.8
     - V/us
     - 1.069, met
     - 1.042, met
     - 1.063, met
     - 0.884, met
   * - threshold_tau_fast (threshold_tc.tau_fast_us)
     - 5.84 to 10.8
     - us
     - 5.938, met
     - 6.823, met
     - 6.264, met
     - 10.34, met
   * - threshold_tau_lp (threshold_tc.tau_lp_us)
     - 14.6 to 27
     - us
     - **14.46, missed**
     - 16.73, met
     - 15.33, met
     - 25.48, met
   * - selector_on_resistance (threshold_tc.ron_worst_kohm)
     - at most 1000
     - kohm
     - 26.42, met
     - 1.656, met
     - 2.93, met
     - 2.823, met
   * - slicer_delay_10mv (slicer_delay.delay_fast_10mv_worst_ns)
     - at most 100
     - ns
     - 81.76, met
     - 86.03, met
     - 84.01, met
     - 83.03, met
   * - shaper_mean_current_fast (shaper_crowbar.mean_fast_ua)
     - at most 0.5
     - uA
     - 0.01516, met
     - 0.1127, met
     - 0.01776, met
     - 0.01769, met
   * - shaper_mean_current_lp (shaper_crowbar.mean_lp_ua)
     - at most 0.2
     - uA
     - 0.005985, met
     - 0.04498, met
     - 0.008496, met
     - 0.008192, met
   * - bias_unit_current_fast (bias_currents.nunit_fast_ua)
     - 0.4 to 0.6
     - uA
     - 0.4937, met
     - 0.4992, met
     - 0.4968, met
     - 0.4978, met
   * - bias_unit_current_lp (bias_currents.nunit_lp_ua)
     - 0.4 to 0.6
     - uA
     - 0.4952, met
     - 0.5006, met
     - 0.4992, met
     - 0.5023, met

The following rows were missed:

- envelope_step_200mv at ff_hot_low_vdd_rc_low (24.69 mV)
- threshold_tau_lp at ss_cold_rc_low (14.46 us)

