# haste-slicer

haste-slicer is an ASK data-slicer hard macro for SKY130 receivers, such as tire-pressure and keyless-entry links and sensor tags. It takes a 433.92 MHz carrier, amplitude-modulated at a 9 to 30% index, from a 50 ohm source and delivers Manchester-coded chips at 500 kchip/s on `dout`. The `lp` pin selects a low-power range at 200 kchip/s with a longer threshold time constant and a lower slicer bias. The macro runs from 1.62 to 1.98 V over -40 to 125 C, and takes a 1.0 uA reference current on `iref`.

A body-tied NMOS follower rectifies the carrier onto a hold capacitor. The follower and its replica sit in isolated p-wells with the body tied to the source, and the replica, stacked on a diode NMOS and a poly drop, sets the follower's gate. The envelope therefore rests one gate-source voltage plus that drop above ground at every corner. The hold node drives both slicer inputs, once directly and once through an RC averager that forms the threshold, so the follower's threshold, drift and conversion gain are common to both.

```
             +-----------+  env   +-----------------------+   sout   +--------+  dout   +-----------+
 rfin ------>| rectifier |---+--->| inp                   |--------->| shaper |--------->| haste_cdr |--> chip, data,
 (50 ohm)    +-----------+   |    |        slicer         |          +--------+          |   (RTL)   |    strobes, locked,
                   ^         |    |                       |                     clk ---->|           |    code_error
                   |   +-----------+  thr                 |                              +-----------+
                   |   | threshold |-------------------->| inn
                   |   +-----------+                      |
                   |         ^ lp, lpb                    |
             +----------------------------------------------+
 iref ------>| bias  (nbias, prect, nslc, pslc, pcas, lpb)  |<--- lp
             +----------------------------------------------+
```

The analog macro ends at dout. The clock recovery, `rtl/haste_cdr.sv` with its clock-gate wrapper `rtl/haste_cdr_clock_gate.sv`, is a separate digital block for the kit's standard cells that takes dout and a 4 MHz clock and delivers the chips, the Manchester bits with their strobes, a lock flag and a code-error strobe (datasheet, section Clock recovery).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |
| rfin | input | carrier from a 50 ohm source, its level given as the peak at the pin, AC-coupled inside the macro by a 3.3 pF MIM capacitor |
| iref | input | reference current, 1.0 uA sunk by the macro |
| lp | input | range select: 0 selects 500 kchip/s, 1 selects 200 kchip/s |
| dout | output | recovered chips, high while the carrier is at its high level |

## Blocks

| Block | File | View in the whole-macro runs | Content |
|---|---|---|---|
| rectifier | `cells/rectifier.spice`, `layout/rectifier.tcl` | extracted layout | 3.3 pF input MIM in four units with rfin on their bottom plates, 400 kohm res_high_po gate bias, body-tied 32/0.15 follower, 1.7 pF hold MIM in two units, 2 uA sink, 16/0.15 replica on a diode NMOS and a 145 um poly drop, 0.2 pF decoupling on nbias and prect |
| threshold | `cells/threshold.spice`, `layout/threshold.tcl` | extracted layout | two averagers of 52 res_high_po segments of 37.8 um (2 Mohm) under MIM plates of four 21.1 um units (3.6 pF) and eight 24.26 um units (9.5 pF), both always charged, and a transmission-gate selector |
| slicer | `cells/slicer.spice`, `layout/slicer.tcl` | extracted layout | NMOS pair of four 4/2 units a side in two-dimensional common centroid, folded into PMOS folding sources of six 1/8 units a side and 2/0.5 cascodes, an NMOS mirror of two 0.5/8 units a side, an NMOS 1/0.5 second stage on a PMOS source of four 1/8 units, an o1 clamp, and about 1.4 mV of hysteresis from a switched 40 nA source; tail 4 uA and folding sources 3 uA each in the fast range, a quarter of each in the low-power range |
| shaper | `cells/shaper.spice`, `layout/shaper.tcl` | extracted layout | three inverters, the first 1 um long |
| bias | `cells/bias.spice`, `layout/bias.tcl` | extracted layout | reference diode of two 0.5 uA units, filtered nbias line, prect branch, the slicer's own NMOS gate line nslc, the slicer's PMOS line pslc with its cascode-gate drop to pcas on a sink that falls to a quarter in the low-power range, lp inverter |

The top level `cells/haste_slicer.spice` only connects the five blocks. Every device carries junction areas. All five blocks are drawn by Magic scripts on the kit's own device generators, sharing the painting primitives of `layout/primitives.tcl`, and `layout/haste_slicer.tcl` assembles them into the hard macro (`make layout` writes the GDS and the LEF of each cell into `build/layout/`). Every whole-macro bench of `signoff/haste_slicer.toml` simulates the five blocks from Magic's extraction of their layouts, with the top-level wire loads of `benches/macro_wires.inc`, which `make wire-caps` writes from the extraction of the assembled macro. `signoff/haste_slicer_macro.toml` simulates the assembled macro from its own extraction.

| Drawn cell | Area | DRC | LVS | Own configuration |
|---|---|---|---|---|
| slicer | 1,610 um2 (39.53 by 40.72 um) | clean in KLayout's deck and Magic's rules | match | `signoff/slicer.toml`: delay at 10 mV of the slicer alone, at most 100 ns; planted pair-unit fault caught by LVS |
| threshold | 12,670 um2 (113.8 by 111.3 um) | clean in both | match | `signoff/threshold.toml`: both averager time constants of the threshold alone, also at the crossing cold_rc_low |
| bias | 1,047 um2 (39.13 by 26.76 um) | clean in both | match | `signoff/bias.toml`: unit currents on nbias, nslc, prect and pslc of the bias alone, both ranges, and the ratio of pslc between the ranges |
| shaper | 31.9 um2 (5.17 by 6.17 um) | clean in both | match | `signoff/shaper.toml`: mean supply current of the shaper alone on a 200 ns edge each way over a 2 us chip |
| rectifier | 4,458 um2 (69.9 by 63.7 um) | clean in both | match | `signoff/rectifier.toml`: 9% envelope step at 200 mV of the rectifier alone from a 50 ohm source, at 1.62 and 1.98 V |
| haste_slicer | 28,189 um2 (196.3 by 143.6 um) | clean in both | match | `signoff/haste_slicer_macro.toml`: LEF, a short fast frame at 9% and 300 mV on the extraction of the whole macro, holding every figure that the frame prints, and kick_step, the move of env less thr against each decision at every corner |

![slicer layout](doc/slicer_layout.png)

![threshold layout](doc/threshold_layout.png)

![rectifier layout](doc/rectifier_layout.png)

![assembled macro](doc/haste_slicer_layout.png)

![bias layout](doc/bias_layout.png)

![shaper layout](doc/shaper_layout.png)

## Results

Figures come from `make check` (the test command of CI, run through `.ci/run` on a clean clone), that is `signoff run` on every configuration, at typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high), fast_hot (ff, 1.98 V, 125 C, res and cap low) and hot_rc_high (ff, 1.62 V, 125 C, res and cap high). In `signoff/haste_slicer.toml` all five blocks are simulated from their extracted layouts with the top-level loads of `benches/macro_wires.inc`; its row lines and `values.csv` say "schematic" for every figure of this kind of configuration, the extracted ones included. `signoff/haste_slicer_macro.toml` simulates the extraction of the assembled macro ("layout"). The tables are written by `tclsh tools/results_table.tcl build/signoff/NAME` from that run; a row held at two supplies shows both values. The clock-recovery benches (cdr_bench, cdr_reset, cdr_flow) have no corners and stand at typical.

`signoff/haste_slicer.toml`:

| Row | Unit | View | typical | slow_cold | fast_hot | hot_rc_high |
|---|---|---|---|---|---|---|
| fast_30pct_errors | chips | schematic | 0 |  |  |  |
| fast_30pct_chips | chips | schematic | 32 |  |  |  |
| fast_9pct_errors | chips | schematic | 0 | 0 | 0 | 0 |
| fast_9pct_chips | chips | schematic | 32 | 32 | 32 | 32 |
| lp_9pct_errors | chips | schematic | 0 | 0 | 0 | 0 |
| lp_9pct_chips | chips | schematic | 16 | 16 | 16 | 16 |
| fast_9pct_pulse_width_error | % | schematic | 1.78 | 2.102 | 1.592 | 2.65 |
| slicer_offset_sigma | mV | schematic | 1.365 |  |  |  |
| fast_power | uW | schematic | 23.12 |  |  |  |
| lp_power | uW | schematic | 13.11 |  |  |  |
| fast_9pct_200mv_errors | chips | schematic | 0 | 0 | 0 | 0 |
| fast_9pct_200mv_chips | chips | schematic | 32 | 32 | 32 | 32 |
| model_delay_agreement | % | schematic | 4.99 | 3.19 | 4.86 | 8.26 |
| model_prbs_errors | chips | schematic | 0 | 0 | 0 | 0 |
| cdr_fast_errors | chips | schematic | 0 | 0 | 0 | 0 |
| cdr_fast_chips | chips | schematic | 32 | 32 | 32 | 32 |
| cdr_lp_errors | chips | schematic | 0 | 0 | 0 | 0 |
| cdr_lp_chips | chips | schematic | 16 | 16 | 16 | 16 |
| cdr_bench_failures | failures | configured | 0 |  |  |  |
| cdr_bench_chips | chips | configured | 38000.0 |  |  |  |
| cdr_reset_unknowns | outputs | configured | 0 |  |  |  |
| cdr_route_violations | violations | configured | 0 |  |  |  |
| cdr_slack_slow | ns | configured | 0.6884 |  |  |  |
| cdr_slack_fast | ns | configured | 0.1321 |  |  |  |
| fast_9pct_least_overdrive | mV | schematic | 14.08 | 13.64 | 13.74 | 12.2 |
| lp_9pct_least_overdrive | mV | schematic | 14.17 | 13.57 | 14 | 11.93 |
| follower_gate_headroom | mV | configured | 553.8 | 208.4 | 937.5 | 536.7 |
| slicer_tail_headroom | mV | configured | 149 | 157.7 | 138.8 | 159.7 |
| slicer_pair_headroom | mV | configured | 1160 | 1028 | 1272 | 886 |
| envelope_step_300mv | mV | configured | 42.28 | 42.75 | 41.65 | 41.41 |
| envelope_step_200mv | mV | configured | 26.43 / 26.77 | 27.17 / 27.47 | 25.45 / 25.83 | 25.88 / 26.31 |
| slicer_pair_headroom_1000mv | mV | configured | 647 | 548.4 | 767.1 | 398.1 |
| envelope_step_1000mv | mV | configured | 131.2 / 143.6 | 98.75 / 146.3 | 131.6 / 140 | 131.3 / 141.8 |
| hold_decay_slew | V/us | configured | 1.031 | 0.9425 | 1.124 | 0.9117 |
| threshold_tau_fast | us | configured | 8.262 | 9.871 | 6.877 |  |
| threshold_tau_lp | us | configured | 20.9 | 24.96 | 17.36 |  |
| threshold_tau_fast_hot_rc_high | us | configured |  |  |  | 11.37 |
| threshold_tau_lp_hot_rc_high | us | configured |  |  |  | 28.87 |
| selector_on_resistance | kohm | configured | 2.875 | 23.71 | 0.7455 | 1.675 |
| slicer_delay_10mv | ns | schematic | 56.06 | 57.07 | 57.05 | 59.07 |
| shaper_mean_current_fast | uA | schematic | 0.01944 | 0.01666 | 0.2222 | 0.1172 |
| shaper_mean_current_lp | uA | schematic | 0.008754 | 0.006595 | 0.09332 | 0.04694 |
| bias_unit_current_fast | uA | schematic | 0.4958 | 0.493 | 0.4984 | 0.4984 |
| bias_unit_current_lp | uA | schematic | 0.4958 | 0.493 | 0.4984 | 0.4984 |
| poly_resistor_noise |  | schematic | 0.9994 | 0.9993 | 0.9995 | 0.9991 |
| slicer_input_noise | uV | schematic | 124.3 | 129.5 | 125.8 | 133.6 |
| bias_slicer_unit_current | uA | schematic | 0.4963 | 0.4791 | 0.5101 | 0.4999 |
| feedback_step | mV | schematic | 0.0009 | 0.0005 | 0.001675 | 0.00205 |
| fast_30pct_short_pulses |  | schematic | 0 |  |  |  |
| fast_9pct_short_pulses |  | schematic | 0 | 0 | 0 | 0 |
| lp_9pct_short_pulses |  | schematic | 0 | 0 | 0 | 0 |
| fast_9pct_200mv_short_pulses |  | schematic | 0 | 0 | 0 | 0 |
| cdr_gate_failures | failures | configured | 0 |  |  |  |
| cdr_power_fast | uW | configured | 9.516 |  |  |  |
| cdr_power_lp | uW | configured | 5.592 |  |  |  |
| cdr_area | um2 | configured | 2816 |  |  |  |
| model_cdr_prbs_errors | chips | schematic | 0 | 0 | 0 | 0 |
| pin_correction_error | % | schematic | 0.004269 | 0.005516 | 0.002573 | 0.002237 |
| slicer_hysteresis_fast | mV | schematic | 1.392 | 1.345 | 1.614 | 1.528 |
| slicer_hysteresis_lp | mV | schematic | 1.639 | 2.011 | 1.656 | 1.628 |
| fast_power_budget | uW | schematic | 23.12 |  |  |  |
| lp_power_budget | uW | schematic | 13.11 |  |  |  |
| slicer_offset_budget | mV | schematic | 1.365 |  |  |  |
| fast_9pct_1000mv_errors | chips | schematic | 0 | 0 | 0 | 0 |
| fast_9pct_1000mv_chips | chips | schematic | 32 | 32 | 32 | 32 |
| fast_9pct_1000mv_pulse_width_error | % | schematic | 4.147 | 4.701 | 3.601 | 5.478 |
| fast_9pct_1000mv_least_overdrive | mV | schematic | 48.13 | 27.89 | 45.66 | 35.22 |
| fast_9pct_1000mv_short_pulses |  | schematic | 0 | 0 | 0 | 0 |

`signoff/haste_slicer_macro.toml`:

| Row | Unit | View | typical | slow_cold | fast_hot | hot_rc_high |
|---|---|---|---|---|---|---|
| macro_errors | chips | layout | 0 | 0 | 0 | 0 |
| macro_chips | chips | layout | 16 | 16 | 16 | 16 |
| macro_pulse_width_error | % | layout | 1.75 | 2.1 | 1.6 | 2.685 |
| macro_least_overdrive | mV | layout | 13.96 | 13.5 | 13.67 | 12.04 |
| macro_short_pulses |  | layout | 0 | 0 | 0 | 0 |
| macro_power | uW | layout | 23.13 | 19.91 | 26.62 | 21.1 |
| macro_latency | ns | layout | 78.14 | 84.73 | 77.53 | 115.1 |
| macro_kick | mV | layout | 0.0881 | 0.0538 | 0.0744 | 0.0452 |
| macro_power_fast_hot | uW | layout |  |  | 26.62 |  |

The tables above are from the clean-clone CI run on commit ba0516f (make check 2,493 s), with the clock recovery at its budget (two clock gates, the power rows of each range from its own gate-level frame, and the jitter cases of cdr_bench); every configuration ended SIGNOFF PASS. The analog figures are those of the runs on acff9e9, 486a813 and 83c1ac5, unchanged. The datasheet, `doc/datasheet.rst`, gathers the figures as min, typical and max with the input range and the curves.

The runs that are too long for CI are recorded in `doc/`: the crossings of the specification's ranges (`make crossings`), the mismatch frames (`make mismatch-frames`), the amplitude sweep (`make amplitude-sweep`, recorded at 100 and 1000 mV), the least and greatest carrier amplitudes under mismatch (`make least-amplitude`, `make greatest-amplitude`: 100 and 1000 mV usable at every one of 10 seeds in both ranges) and the range toggle before a frame (`make range-toggle`). `doc/design_review.rst` lists every finding of the design reviews with the test or run that covers it.

## Use

Two commands serve the design. The first builds the layout and runs the whole circuit at typical in all four frame benches side by side, one ngspice thread each, and ends with one table of their figures. It takes about 9 minutes of wall time.

```
make typical
```

The second runs the project's own tests and `signoff run` on every configuration in `signoff/`. This is what CI runs, through `.ci/run`.

```
make check
```

The longer runs are make targets outside CI, each writing its table into `doc/`.

| Command | Runs | Table |
|---|---|---|
| `make crossings` | each block's shortest bench at four crossings of the specification's ranges | `doc/crossings.rst` |
| `make mismatch-frames` | frame_fast_9 and frame_lp_9 at slow_cold, fast_hot and hot_rc_high, frame_fast_9_200mv at fast_hot, 10 mismatch seeds each, and the offset at those corners | `doc/mismatch_frames.rst` |
| `make range-toggle` | frames with lp toggled 1 us before the carrier turns on, in both directions, at slow_cold and hot_rc_high | `doc/range_toggle.rst` |
| `make amplitude-sweep` | the fast and low-power frames with the co-simulated clock recovery from 100 to 1000 mV at the pin at every locked corner | `doc/amplitude_sweep.rst` |
| `make least-amplitude`, `make greatest-amplitude` | the same frames with 10 mismatch seeds in both ranges at the corner of least overdrive, from 100 mV up or from 1000 mV down, until every seed is usable | `doc/least_amplitude.rst`, `doc/greatest_amplitude.rst` |

## Tools

The project needs `signoff`, the sign-off command installed on these machines, and its verdict decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`. It also needs ngspice 45 with its Icarus co-simulation (d_cosim), Magic and KLayout, Icarus Verilog (iverilog and vvp) for the model and the clock recovery, Verilator for the RTL's lint, OpenROAD with its flow scripts under `$FLOW_HOME` for the clock recovery's layout, tclsh 8.6, GNU make, patch, and the sky130A kit under `$PDK_ROOT`. `make layout-png` draws the layout pictures with KLayout's Python module under `$PYTHON_EXE`.
`make plots` draws the amplitude sweep, the slicer delay against overdrive and the slow_cold frame into `doc/` with gnuplot (Debian's `gnuplot-nox`), which CI neither needs nor installs.

## Folders

| Folder | Content |
|---|---|
| `rtl/` | the clock recovery, its self-checking bench around the model and its reset test |
| `flow/` | the clock recovery's script and configuration for the stock OpenROAD flow |
| `cells/` | the five blocks and the top level |
| `layout/` | the Magic scripts of the drawn slicer, threshold, bias and shaper, and their shared painting primitives |
| `benches/` | ngspice decks, the generator of the frame envelopes (`make frames` writes them into `build/frames/`), the frame measurement |
| `model/` | the real-number model, its frame testbench, and the model bench with its fitting decks |
| `signoff/` | the configurations of the whole macro and of each drawn block, the locked limits and corners, and the pending list |
| `runs/` | the configurations and table writers of the recorded runs outside CI |
| `tools/` | the side-by-side frame runner of `make typical` and the layout picture writer |
| `tests/` | the tests of the frame measurement, the noise integration and the model's fitting and counting, the generator of their known-answer waveforms in `tests/cases/` (written into `build/tests/cases/` at each run), and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the model, the design review, the recorded runs, the design notes, the plots and the layout pictures |
