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
 iref ------>|     bias  (nbias, prect, nslc, lpb)          |<--- lp
             +----------------------------------------------+
```

The analog macro ends at dout. The clock recovery, `rtl/haste_cdr.sv`, is a separate digital block for the kit's standard cells that takes dout and a 4 MHz clock and delivers the chips, the Manchester bits with their strobes, a lock flag and a code-error strobe (datasheet, section Clock recovery).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |
| rfin | input | carrier from a 50 ohm source, AC-coupled inside the macro by a 3.3 pF MIM capacitor |
| iref | input | reference current, 1.0 uA sunk by the macro |
| lp | input | range select: 0 selects 500 kchip/s, 1 selects 200 kchip/s |
| dout | output | recovered chips, high while the carrier is at its high level |

## Blocks

| Block | File | View in the whole-macro runs | Content |
|---|---|---|---|
| rectifier | `cells/rectifier.spice`, `layout/rectifier.tcl` | extracted layout | 3.3 pF input MIM in four units with rfin on their bottom plates, 400 kohm res_high_po gate bias, body-tied 32/0.15 follower, 1.7 pF hold MIM in two units, 2 uA sink, 16/0.15 replica on a diode NMOS and a 145 um poly drop, 0.2 pF decoupling on nbias and prect |
| threshold | `cells/threshold.spice`, `layout/threshold.tcl` | extracted layout | two averagers of 52 res_high_po segments of 37.8 um (2 Mohm) under MIM plates of four 21.1 um units (3.6 pF) and eight 24.26 um units (9.5 pF), both always charged, and a transmission-gate selector |
| slicer | `cells/slicer.spice`, `layout/slicer.tcl` | extracted layout | NMOS pair of four 4/2 units a side in two-dimensional common centroid, PMOS mirror load of four 8/1 units a side, 2/0.5 PMOS second stage; tail 5 uA and sink 2 uA in the fast range, 1 uA and 0.5 uA in the low-power range, switched at their gates |
| shaper | `cells/shaper.spice`, `layout/shaper.tcl` | extracted layout | three inverters, the first 1 um long |
| bias | `cells/bias.spice`, `layout/bias.tcl` | extracted layout | reference diode of two 0.5 uA units, filtered nbias line, prect branch, the slicer's own gate line nslc, lp inverter |

The top level `cells/haste_slicer.spice` only connects the five blocks. Every device carries junction areas. All five blocks are drawn by Magic scripts on the kit's own device generators, sharing the painting primitives of `layout/primitives.tcl`, and `layout/haste_slicer.tcl` assembles them into the hard macro (`make layout` writes the GDS and the LEF of each cell into `build/layout/`). Every whole-macro bench of `signoff/haste_slicer.toml` simulates the five blocks from Magic's extraction of their layouts, with the top-level wire loads of `benches/macro_wires.inc`, which `make wire-caps` writes from the extraction of the assembled macro. `signoff/haste_slicer_macro.toml` simulates the assembled macro from its own extraction.

| Drawn cell | Area | DRC | LVS | Own configuration |
|---|---|---|---|---|
| slicer | 1,454 um2 (44.8 by 32.5 um) | clean in KLayout's deck and Magic's rules | match | `signoff/slicer.toml`: delay at 10 mV of the slicer alone, at most 100 ns; planted pair-unit fault caught by LVS |
| threshold | 12,670 um2 (113.8 by 111.3 um) | clean in both | match | `signoff/threshold.toml`: both averager time constants of the threshold alone, also at the crossing cold_rc_low |
| bias | 385 um2 (22.39 by 17.20 um) | clean in both | match | `signoff/bias.toml`: unit currents on nbias, nslc and prect of the bias alone, both ranges |
| shaper | 31.9 um2 (5.17 by 6.17 um) | clean in both | match | `signoff/shaper.toml`: mean supply current of the shaper alone on a 200 ns edge each way over a 2 us chip |
| rectifier | 4,458 um2 (69.9 by 63.7 um) | clean in both | match | `signoff/rectifier.toml`: 9% envelope step at 200 mV of the rectifier alone from a 50 ohm source, at 1.62 and 1.98 V |
| haste_slicer | 24,243 um2 (196.3 by 123.5 um) | clean in both | match | `signoff/haste_slicer_macro.toml`: LEF, and a short fast frame at 9% and 300 mV on the extraction of the whole macro, holding every figure that the frame prints |

![slicer layout](doc/slicer_layout.png)

![threshold layout](doc/threshold_layout.png)

![rectifier layout](doc/rectifier_layout.png)

![assembled macro](doc/haste_slicer_layout.png)

![bias layout](doc/bias_layout.png)

![shaper layout](doc/shaper_layout.png)

## Results

Figures come from `make check` (the test command of CI, run through `.ci/run` on a clean clone), that is `signoff run` on every configuration, at typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high), fast_hot (ff, 1.98 V, 125 C, res and cap low) and hot_rc_high (ff, 1.62 V, 125 C, res and cap high). In `signoff/haste_slicer.toml` all five blocks are simulated from their extracted layouts with the top-level loads of `benches/macro_wires.inc`; its row lines and `values.csv` say "schematic" for every figure of this kind of configuration, the extracted ones included. `signoff/haste_slicer_macro.toml` simulates the extraction of the assembled macro ("layout"). The tables are written by `tclsh tools/results_table.tcl build/signoff/NAME` from that run; a row held at two supplies shows both values. The clock-recovery benches (cdr_bench, cdr_reset, cdr_flow) have no corners and stand at typical.

RESULTS_TABLES

The rows fast_9pct_short_pulses and macro_short_pulses miss at fast_hot and stand in `signoff/pending` (design note "Short pulses at the first threshold crossing, fast_hot"). The datasheet, `doc/datasheet.rst`, gathers the figures as min, typical and max with the input range and the curves.

The runs that are too long for CI are recorded in `doc/`: the crossings of the specification's ranges (`make crossings`), the mismatch frames (`make mismatch-frames`), the least carrier amplitude under mismatch (`make least-amplitude`) and the range toggle before a frame (`make range-toggle`). `doc/design_review.rst` lists every finding of the design reviews with the test or run that covers it.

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
| `make amplitude-sweep` | frame_fast_9's frame from 100 to 1000 mV at the pin at every locked corner | `doc/amplitude_sweep.rst` |
| `make least-amplitude` | frame_fast_9's frame from 100 mV up with 10 mismatch seeds, at the corner of least overdrive and at fast_hot, until every seed holds | `doc/least_amplitude.rst` |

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
