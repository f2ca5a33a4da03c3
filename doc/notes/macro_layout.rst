Assembled macro layout
======================

``layout/haste_slicer.tcl`` places the five drawn blocks from their own GDS and joins them with straight wires named one by one. Every block brings its ports up to small fourth-metal pads (the shared ``terminal`` primitive), so the top level reaches each port from above without crossing a block's own wiring. Port places are read from the blocks' labels, so the wiring follows a block that changes size or moves its pads. The macro is 196.3 by 143.6 um (28,189 um2), inside the 0.030 mm2 budget.

.. image:: ../haste_slicer_layout.png

Floorplan
---------

The rectifier sits upside down at the bottom left, so that rfin meets the left edge on the input capacitor's own third-metal plates (a 2.6 um wire) and the rectifier's bias pads and supply rails face the bias block above it. The threshold takes the right side, with its ports on its left edge.

The slicer stands above the bias block, mirrored and turned upside down. Mirrored, its input pair faces the channel between it and the threshold, and the first stage's mirror, second stage, hysteresis switch and o1 clamp lie on its far side. Upside down, its n-well with the pbias and pcas pads faces the bias block, and its tail row with the nbias, lp and lpb pads faces the top edge. The shaper sits to the slicer's left, level with the out pad, 30 um from inn and 46 um from env's leg to inp.

.. list-table::
   :header-rows: 1

   * - Block
     - Lower left corner (um)
     - Turned
     - Size (um)
   * - rectifier
     - 2, 2
     - upside down
     - 69.94 by 63.74
   * - bias
     - 8, 67
     - no
     - 39.13 by 26.76
   * - slicer
     - 16, 97.46
     - mirrored and upside down
     - 39.53 by 40.72
   * - shaper
     - 2, 111.45
     - mirrored
     - 5.17 by 6.21
   * - threshold
     - 81, 2
     - no
     - 113.80 by 111.34

The bias block's lines to the slicer run on fourth metal where they are vertical and on third where they are horizontal, so that they can cross one another without a jog. pslc goes straight up the gap between the two blocks onto pbias. pcas goes right under the slicer, up beside its pair side and in from the right, below env's leg, because its pad lies at the edge of the first-stage mirror and from below a wire would pass over the out bus. nslc, lp and lpb go up the slicer's left side, between it and the shaper, and down into the tail row from over the top. sout leaves the out pad on third metal, under those three lines, to the shaper. lpb leaves its pad downwards on its way to the channel, to pass under the bias block's pcas pad.

In the channel, third-metal columns carry lp and lpb, then env and thr between three vss shields, each 0.4 um wide on a 1 um pitch. Fourth-metal legs join the columns to the pads. The supplies are fifth-metal straps along the bottom (vss) and top (vdd) edges, with 1.6 um fingers from each strap to each block's supply pads, so no two supply wires cross. The slicer's vss pad lies on its top edge, so its finger runs from the bottom strap over the bias block and the slicer, and the top edge stands one fifth-metal spacing (1.6 um) plus the strap above that finger's end.

Routes of env and thr
---------------------

env enters inp straight from the channel on fourth metal, over the pair's ring and dummy column only, between two fourth-metal shields up to the slicer's edge.

thr goes up the channel past env's leg and turns in 7.4 um above it. It crosses the slicer's pair on fourth metal over the pair's own inn gate bus, which in the slicer's frame lies 2.84 um from the inn pad towards the tail row, and runs along that bus's trunk over the dummy column onto the pad. vss shields on fourth metal run 1 um either side of the leg and of the trunk, short of the pad, and the shield nearer the tail row lies over the gap between the tail row and the pair. The route passes over the pair's units and its tail strap, and nothing else of the slicer. The nearest node that swings is the mirror strap (ca), 6.3 um from the trunk with the mirror's dummy and ring between. o1, out and hs lie 7.8 um and more from thr, and every node that swings lies 22 um and more from env.

Every shield is tied on fourth metal to the threshold's vss pad at the foot of the channel.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Edge
     - Metal
     - Place (um)
   * - vdd
     - inout
     - power
     - top, the whole edge
     - 5
     - strap 140.4 to 143.6 high
   * - vss
     - inout
     - ground
     - bottom, the whole edge
     - 5
     - strap 0 to 3.2 high
   * - rfin
     - input
     - analog
     - left
     - 3
     - 0, 40.54
   * - iref
     - input
     - analog
     - left
     - 4
     - 0, 76.37
   * - lp
     - input
     - signal
     - bottom
     - 3
     - 73.5, 0
   * - dout
     - output
     - signal
     - left
     - 4
     - 0, 114.04

The LEF is written from the GDS by ``make layout`` (CLASS BLOCK, each labelled pin on its metal, the rest of every layer as obstruction) and is judged by signoff's lef check in ``signoff/haste_slicer_macro.toml``. The layout script makes each pin label a Magic port with its class and use. The GDS keeps only the label text, so the script also writes them into ``build/layout/haste_slicer.ports``, which ``tools/write_lef.tcl`` applies after reading the GDS; the LEF then carries DIRECTION and USE for every pin. ``tests/lef_pins.test`` checks the datasheet's two pin tables against the built LEF with ``tools/lef_pins.tcl``: every pin in both, the same direction, use and metal, and on its edge, along the whole edge for the straps.

Magic writes a pin as the one rectangle of the label's layer that holds the label, so anything else inside a strap ends its pin there. The first LEF's vss pin began at x = 80.09 um, at the vias that tied the channel shields into the bottom strap, and left 41% of the strap as obstruction. The shields now tie to the threshold's vss pad on fourth metal, and both straps are pins from end to end.

Checks
------

``signoff run signoff/haste_slicer_macro.toml --only drc,lvs,lef`` passes: no violation in KLayout's deck or Magic's full rules, the flattened layout matches ``cells/haste_slicer.spice`` with the five blocks' schematics, and the LEF passes. Antenna rules are not run.

The first build put the lp column 0.9 um from the rectifier's hold plates, under the 1.34 um that a MIM needs from unrelated third metal (capm.11). The channel moved 1.5 um to the right.

The first build of a thr route around the slicer split thr in LVS. A via place computed half-way between two edges fell half a grid step off the 0.01 um grid, the via squares rounded 5 nm short, and Magic wrote them without their cuts. The script now puts every place it computes for a via on the 0.01 um grid.

With the folded-cascode slicer (39.53 by 40.72 um, against 44.8 by 32.5 um before) and the bias block with the slicer's PMOS line (39.13 by 26.76 um, against 22.39 by 17.20 um), the former floorplan stopped the build: the slicer's top reached 127.7 um, above the 123.5 um edge, and left no band for thr around it. The slicer was turned so that thr reaches inn across the pair instead, and the top edge now follows the blocks.

Top-level wiring
----------------

``make wire-caps`` extracts the macro and its blocks (``signoff extract signoff/haste_slicer_macro.toml``) and writes the macro's capacitance on each net between the blocks, less what the blocks' own extractions put on their ports, into ``benches/macro_wires.inc``. The frames of ``signoff/haste_slicer.toml`` include it, since they simulate the blocks one by one. Before is the include at commit c6bec74, from the macro with the former slicer; after is the macro described here (extracted layout, both).

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - After (fF)
   * - env
     - 30.94
     - 34.17
   * - thr
     - 25.88
     - 22.53
   * - lp
     - 17.87
     - 36.33
   * - lpb
     - 13.02
     - 28.30
   * - nslc
     - 1.94
     - 13.87
   * - pcas
     -
     - 9.22
   * - rfin
     - 2.23
     - 5.61
   * - nbias
     - 4.26
     - 1.20
   * - pslc
     -
     - 4.16
   * - prect
     - 2.61
     - 2.40
   * - sout
     - 2.28
     - 1.93
   * - iref
     - 1.93
     - 1.84
   * - dout
     - 0.66
     - 0.20

lp, lpb and nslc grew with the lines up the slicer's side and over its top. thr lost the band around the slicer. rfin gained 3.4 fF where the shaper's vss finger now crosses the input capacitor's plates, on the 50 ohm side.

Couplings into the slicer's inputs
----------------------------------

``tools/wire_caps.tcl`` also lists every coupling capacitance into env and thr in the macro's extraction, each with its aggressor and the part that the blocks' own extractions hold (a block's two ports, or a port and an inner net, which the macro names after the instance, as xslc_db). The rest is the top level. The table holds every coupling of 0.1 fF and more in either build (``make wire-caps``, extracted layout). Before comes from this note at commit c6bec74, on the former slicer, whose first-stage output o1 was the drain of the pair's thr side and whose d1 was the other drain. The swing is that of the aggressor at a decision, from the deciding run of kick_step at typical on the macro's extraction (8-period means, ``signoff sim signoff/haste_slicer_macro.toml kick_step --corner typical``, nodes.dat).

.. list-table::
   :header-rows: 1

   * - Victim
     - Aggressor
     - Swing at a decision
     - Before, macro (fF)
     - After, macro (fF)
     - After, in the blocks (fF)
     - After, top level (fF)
   * - thr
     - vss
     - supply
     - 30.22
     - 29.20
     - 8.85
     - 20.36
   * - thr
     - vdd
     - supply
     - 4.86
     - 2.47
     - 1.70
     - 0.77
   * - thr
     - lp
     - quiet, rail to rail only at a change of range
     - 2.46
     - 2.46
     - 1.39
     - 1.06
   * - thr
     - env
     - small, the input itself
     - 2.15
     - 2.17
     - 2.02
     - 0.14
   * - thr
     - xthr_tfast
     - small, the fast averager's capacitor behind the range selector, which thr follows
     - 2.07
     - 2.07
     - 2.07
     - 0.01
   * - thr
     - xthr_tlp
     - quiet, the low-power averager's capacitor
     - 1.84
     - 1.84
     - 1.84
     - 0.00
   * - thr
     - xslc_tail
     - 20 mV
     - 1.73
     - 1.82
     - 1.74
     - 0.07
   * - thr
     - xslc_o1
     - rail to rail, 0.005 to 1.26 V
     - 0.99
     -
     -
     -
   * - thr
     - xslc_db
     - 60 to 166 mV
     -
     - 0.87
     - 0.87
     - 0.00
   * - thr
     - lpb
     - quiet, rail to rail only at a change of range
     - 0.85
     - 0.85
     - 0.76
     - 0.09
   * - thr
     - xslc_d1
     - former slicer only
     - 0.72
     -
     -
     -
   * - thr
     - xslc_da
     - 46 to 55 mV
     -
     - 0.58
     - 0.58
     - 0.00
   * - env
     - vss
     - supply
     - 134.39
     - 137.12
     - 104.24
     - 32.88
   * - env
     - vdd
     - supply
     - 13.13
     - 13.37
     - 13.07
     - 0.30
   * - env
     - xrect_gate
     - carrier at 433.92 MHz
     - 2.90
     - 2.90
     - 2.90
     - 0.00
   * - env
     - thr
     - small, the input itself
     - 2.15
     - 2.17
     - 2.02
     - 0.14
   * - env
     - xslc_tail
     - 20 mV
     - 1.36
     - 1.36
     - 1.36
     - 0.00
   * - env
     - xslc_da
     - 46 to 55 mV
     -
     - 1.09
     - 1.09
     - 0.00
   * - env
     - xrect_rs
     - quiet, the replica's source
     - 1.05
     - 1.06
     - 1.06
     - 0.00
   * - env
     - xslc_d1
     - former slicer only
     - 0.94
     -
     -
     -
   * - env
     - nbias
     - quiet
     - 0.91
     - 0.91
     - 0.91
     - 0.00
   * - env
     - xthr_tlp
     - quiet
     - 0.74
     - 0.74
     - 0.74
     - 0.00
   * - env
     - xslc_o1
     - rail to rail
     - 0.61
     -
     -
     -
   * - env
     - xslc_db
     - 60 to 166 mV
     -
     - 0.60
     - 0.60
     - 0.00
   * - env
     - lp
     - quiet, rail to rail only at a change of range
     - 0.58
     - 0.58
     - 0.00
     - 0.58
   * - env
     - xrect_vb
     - quiet, the follower's gate bias
     - 0.44
     - 0.44
     - 0.44
     - 0.00
   * - env
     - two unnamed averager segments
     - quiet
     - 0.30 each
     - 0.30 each
     -
     -
   * - env
     - lpb
     - quiet, rail to rail only at a change of range
     - 0.17
     - 0.17
     - 0.00
     - 0.17
   * - env
     - rfin
     - carrier
     - 0.12
     - 0.12
     - 0.12
     - 0.00
   * - env
     - pcas
     - 23 to 33 mV, back over one to two microseconds
     -
     - 0.11
     - 0.00
     - 0.11

No node of the folded slicer that swings rail to rail (o1, out, ca, hs) couples into env or thr in the extraction, neither inside the slicer nor at the top level, and sout and dout couple onto neither (0.000 fF, against 0.021 fF from sout onto thr inside the former slicer). thr couples 0.03 fF to pcas at the top level.

The pair's drains are not still at a decision: db moves 60 mV when o1 rises and 166 mV when it falls, and da 46 to 55 mV, as the fold's currents follow the decision. The pmos lines move too: pcas and pslc step 23 to 24 mV at a fall and 32 to 33 mV at a rise of dout, and creep back over one to two microseconds.

Kick
----

kick_step (``benches/kick_step.sp``) measures the move of env less thr against each decision on the macro's extraction, with a steady 300 mV carrier at the pin driven as in the macro's frame. A switch holds thr 20 mV under env through 20 kohm until 1.8 us, so that the averager starts settled. Charges of 190 fC over 0.1 us onto the fast averager's capacitor, behind the range selector, then take env less thr across zero, down at 2.6 us and back up at 4.2 us. A second run is the same except that o1 is held at its own mean from shortly before each step, so that the slicer does not decide. The kick is the difference of the two runs 0.2 us after each dout edge of the first, less the difference that a quadratic fit of the 0.5 us before the step carries on. ``benches/kick_post.tcl`` measures it and ``tests/kick_step.test`` checks it on made-up runs with known kicks.

The subtraction holds only while the first stage stays linear in both runs. The post therefore fails when the held run's env less thr (8-period means) strays beyond 40 mV from the fit's start to the end of the window. Beyond about that much, the pair gives one folding node more current than its source, the node falls towards the tail, and how fast it recovers depends on o1, which the held run changes.

The first runs on the folded slicer put the charge into thr itself, as the former bench did. At slow_cold they gave 0.79 mV at the rise of dout (``signoff sim signoff/haste_slicer_macro.toml kick_step --corner slow_cold``, extracted layout), and the held and deciding runs showed why. At ss, 1.62 V and -40 C, with thr near 1.0 V, the range selector between thr and the fast averager is weak, and the step's 1.9 uA dropped across it. thr fell from 1.049 to 0.866 V during the step and came back to 1.007 V as soon as the step ended, a drop of about 0.14 V, or some 70 kohm. env less thr reached 150 mV, and da fell to 0.30 V in the held run and to 0.51 V in the deciding run. da then came back 75 ns later in the held run, and the difference appeared on env, whose pair units drain into da: 1.4 mV at 4.35 us and 0.79 mV in the window at 4.44 us, gone by 4.58 us. The other three corners read 0.04 to 0.09 mV with the same step. The charge now goes onto the averager's capacitor, where the threshold's own moves arise, and thr follows it through the selector without the drop: at slow_cold thr now moves from 1.049 to 1.007 V without a dip, and env less thr stays within 23 mV.

The row macro_kick holds the larger of the two moves to 0.3 mV at every corner. ``signoff sim signoff/haste_slicer_macro.toml kick_step --corner CORNER``, extracted layout. Before is this note at commit c6bec74, the former slicer with thr routed around it and the charge into thr.

.. list-table::
   :header-rows: 1

   * - Corner
     - At dout's fall, before (mV)
     - At dout's rise, before (mV)
     - At dout's fall, after (mV)
     - At dout's rise, after (mV)
     - kick_mv, after (mV)
   * - typical
     - 3.92
     - -2.95
     - 0.0881
     - -0.0094
     - 0.0881
   * - slow_cold
     - 3.14
     - -2.34
     - 0.0538
     - -0.0304
     - 0.0538
   * - fast_hot
     - 4.80
     - -3.62
     - 0.0744
     - -0.0078
     - 0.0744
   * - hot_rc_high
     - 3.19
     - -2.53
     - 0.0452
     - -0.0225
     - 0.0452

Each decision swings o1 by 1.0 to 1.3 V (0.967 V at hot_rc_high to 1.277 V at slow_cold). The slicer responds in 83 to 107 ns after the charge starts, and the held run's o1 stays within 0.1 mV. Both moves are against the decision at every corner, and the largest, 0.088 mV at typical, is under a third of the row. Neither run shows where the rest of the kick enters.

The macro's frame (``signoff sim signoff/haste_slicer_macro.toml macro_frame_fast_9 --corner CORNER``, extracted layout) was run at typical and fast_hot. It was not run at slow_cold or hot_rc_high.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - fast_hot
   * - chip errors in 16 counted chips
     - 0
     - 0
   * - short pulses over the frame
     - 0
     - 0
   * - pulse-width error (%)
     - 1.75
     - 1.6
   * - least overdrive (mV)
     - 13.96
     - 13.67
   * - power (uW)
     - 23.13
     - 26.62
   * - latency (ns)
     - 78.14
     - 77.53

The burst of short pulses at the threshold's first crossing of the envelope's low level is gone from the macro's frame at fast_hot (9 before, with the former slicer).
