# haste-slicer

haste-slicer is an ASK data-slicer hard macro for SKY130 receivers, such as tire-pressure and keyless-entry links and sensor tags. It takes a 433.92 MHz carrier, amplitude-modulated at a 9 to 30% index, from a 50 ohm source and delivers Manchester-coded chips at 500 kchip/s on `dout`. The `lp` pin selects a low-power range at 200 kchip/s with a longer threshold time constant and a lower slicer bias. The macro runs from 1.62 to 1.98 V over -40 to 125 C, and takes a 1.0 uA reference current on `iref`.

A body-tied NMOS follower rectifies the carrier onto a hold capacitor. The follower and its replica sit in isolated p-wells with the body tied to the source, and the replica, stacked on a diode NMOS and a poly drop, sets the follower's gate. The envelope therefore rests one gate-source voltage plus that drop above ground at every corner. The hold node drives both slicer inputs, once directly and once through an RC averager that forms the threshold, so the follower's threshold, drift and conversion gain are common to both.

```
             +-----------+  env   +-----------------------+   sout   +--------+
 rfin ------>| rectifier |---+--->| inp                   |--------->| shaper |---> dout
 (50 ohm)    +-----------+   |    |        slicer         |          +--------+
                   ^         |    |                       |
                   |   +-----------+  thr                 |
                   |   | threshold |-------------------->| inn
                   |   +-----------+                      |
                   |         ^ lp, lpb                    |
             +----------------------------------------------+
 iref ------>|          bias  (nbias, prect, lpb)           |<--- lp
             +----------------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |
| rfin | input | carrier from a 50 ohm source, AC-coupled inside the macro by a 2 pF MIM capacitor |
| iref | input | reference current, 1.0 uA sunk by the macro |
| lp | input | range select: 0 selects 500 kchip/s, 1 selects 200 kchip/s |
| dout | output | recovered chips, high while the carrier is at its high level |

## Blocks

| Block | File | Content |
|---|---|---|
| rectifier | `cells/rectifier.spice` | 2 pF input MIM, 400 kohm res_high_po gate bias, body-tied 32/0.15 follower, 0.85 pF hold MIM, 1 uA sink, replica on a diode NMOS and a 145 um poly drop |
| threshold | `cells/threshold.spice` | two averagers of twenty 100 um res_high_po segments (2 Mohm) with 3.7 pF and 9.5 pF MIM plates, both always charged, and a transmission-gate selector |
| slicer | `cells/slicer.spice` | NMOS pair of four 4/2 units a side, PMOS mirror load of four 8/1 units a side, 2/0.5 PMOS second stage; tail 5 uA and sink 2 uA in the fast range, 1 uA and 0.5 uA in the low-power range, switched at their sources |
| shaper | `cells/shaper.spice` | three inverters, the first 1 um long |
| bias | `cells/bias.spice` | reference diode of two 0.5 uA units, filtered nbias line, prect branch, lp inverter |

The top level `cells/haste_slicer.spice` only connects the five blocks. Every device carries junction areas and every long net an estimated wire capacitance.

## Results

Figures come from the full run `signoff run signoff/haste_slicer.toml` on the schematic (no block is drawn yet), at typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 125 C, res and cap low). The bench named in each row made its figure.

| Figure | Bench | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| chip errors, fast range, 30% index, 300 mV | frame_fast_30 | 0 |  |  | 0 at typical |
| chips counted | frame_fast_30 | 32 |  |  | 32 at typical |
| chip errors, fast range, 9% index, 300 mV | frame_fast_9 | 0 | 0 | 0 | 0 |
| chips counted | frame_fast_9 | 32 | 32 | 32 | 32 |
| pulse-width error (% of T) | frame_fast_9 | 2.28 | 3.38 | 1.28 | 15 |
| supply power, fast range (uW) | frame_fast_9 | 17.9 | 15.9 | 20.3 | 30 at typical |
| chip errors, low-power range, 9% index, 300 mV | frame_lp_9 | 0 | 0 | 0 | 0 |
| chips counted | frame_lp_9 | 16 | 16 | 16 | 16 |
| pulse-width error, low-power range (% of T) | frame_lp_9 | 1.82 | 2.73 | 1.16 | no row |
| supply power, low-power range (uW) | frame_lp_9 | 9.5 | 8.4 | 11.0 | 15 at typical |
| chip errors, fast range, 9% index, 200 mV (stretch) | frame_fast_9_200mv | 0 | 0 | 0 | 0 |
| chips counted (stretch) | frame_fast_9_200mv | 32 | 32 | 32 | 32 |
| slicer offset sigma (mV) | slicer_offset | 1.63 | | | 3 |
| replica PMOS source Vsd (mV) | rectifier_op | 582 | 234 | 967 | at least 200 |
| slicer tail above saturation, 200 mV carrier (mV) | rectifier_op | 136 | 144 | 127 | at least 100 |
| slicer pair Vds, 300 mV carrier (mV) | rectifier_op | 491 | 185 | 844 | at least 100 |
| envelope step at 9%, 300 mV (mV) | rectifier_op | 40.7 | 41.5 | 39.6 | at least 38 |
| envelope step at 9%, 200 mV (mV) | rectifier_op | 26.2 | 26.9 | 25.2 | at least 25 |
| hold-node decay slew (V/us) | rectifier_op | 0.97 | 0.89 | 1.05 | at least 0.8 |
| fast averager time constant (us) | threshold_tc | 8.19 | 9.77 | 6.82 | 5.84 to 10.8 |
| low-power averager time constant (us) | threshold_tc | 20.1 | 24.0 | 16.7 | 14.6 to 27 |
| selector on-resistance, worst (kohm) | threshold_tc | 2.9 | 23.7 | 0.7 | 1000 |
| slicer delay at 10 mV, fast range, slower edge (ns) | slicer_delay | 83 | 83 | 87 | 100 |
| slicer delay at 30 mV, fast range, rising dout (ns) | slicer_delay | 42 | 33 | 54 | no row |
| slicer delay at 10 mV, low-power range, rising dout (ns) | slicer_delay | 218 | 131 | 343 | no row |
| shaper mean current, fast range (uA) | shaper_crowbar | 0.019 | 0.015 | 0.211 | 0.5 |
| shaper mean current, low-power range (uA) | shaper_crowbar | 0.008 | 0.006 | 0.093 | 0.2 |
| bias unit current, fast range (uA) | bias_currents | 0.496 | 0.495 | 0.501 | 0.4 to 0.6 |
| bias unit current, low-power range (uA) | bias_currents | 0.501 | 0.497 | 0.500 | 0.4 to 0.6 |

The offset sigma is over 30 fixed-seed mismatch samples at typical. The rows from the replica PMOS source down are the design's own block budgets, held at every corner as rows of the project's configuration. The rows that the specification holds for the extracted core are met on the schematic only, and stay in `signoff/pending` until the core is drawn. The real-number model is not built yet, so its two rows are open. The verdict of the run is SIGNOFF OPEN.

## Use

Two commands serve the design. The first runs the whole circuit at typical, in all four frame benches, and prints their figures.

```
make typical
```

The second runs the project's own tests and `signoff run` on every configuration in `signoff/`. This is what CI runs, through `.ci/run`.

```
make check
```

## Tools

The project needs `signoff`, the sign-off command installed on these machines, and its verdict decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`. It also needs ngspice 45, tclsh 8.6, GNU make, patch, and the sky130A kit under `$PDK_ROOT`.

## Folders

| Folder | Content |
|---|---|
| `cells/` | the five blocks and the top level |
| `benches/` | ngspice decks, the generator of the frame envelopes (`make frames` writes them into `build/frames/`), the frame measurement |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | the measurement's tests, the generator of their known-answer waveforms in `tests/cases/` (written into `build/tests/cases/` at each run), and the planted faults in `tests/faults/` |
| `doc/` | the design review and the design notes |
