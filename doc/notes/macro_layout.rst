Assembled macro layout
======================

``layout/haste_slicer.tcl`` places the five drawn blocks from their own GDS and joins them with straight wires named one by one. Every block brings its ports up to small fourth-metal pads (the shared ``terminal`` primitive), so the top level reaches each port from above without crossing a block's own wiring. Port places are read from the blocks' labels, so the wiring follows a block that changes size or moves its pads. The macro is 196.3 by 123.5 um (24,243 um2), inside the 0.030 mm2 budget.

.. image:: ../haste_slicer_layout.png

Floorplan
---------

The rectifier sits upside down at the bottom left, so that rfin meets the left edge on the input capacitor's own third-metal plates (a 2.6 um wire) and the rectifier's bias pads and supply rails face the bias block above it. The slicer is mirrored above the bias block, so that inp faces the channel between it and the threshold, and the shaper sits to its left, so that sout and dout stay some 45 um from both slicer inputs. The threshold takes the right side, with its ports on its left edge.

In the channel, third-metal columns carry lp and lpb, then env and thr between three vss shields, each 0.4 um wide on a 1 um pitch. Fourth-metal legs join the columns to the pads. lpb passes under lp on third metal between the bias block and the slicer, because the two blocks order those pads oppositely. The supplies are fifth-metal straps along the bottom (vss) and top (vdd) edges, with 1.6 um fingers from each strap to each block's supply pads, so no two supply wires cross.

env enters inp straight from the channel, over the slicer's pair ring and dummy column only, between two fourth-metal shields. thr goes around the slicer: up the channel, left along the band between the slicer and the top edge (under the vdd strap, with a shield below and above it), and down on third metal onto the inn pad between two third-metal shields. The inn pad of today's slicer lies inside it, between the d1 and o1 links, so the last leg crosses the o1 link once at a right angle. Every shield is tied on fourth metal to the threshold's vss pad at the foot of the channel.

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
     - strap 120.3 to 123.5 high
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
     - 0, 98.58

The LEF is written from the GDS by ``make layout`` (CLASS BLOCK, each labelled pin on its metal, the rest of every layer as obstruction) and is judged by signoff's lef check in ``signoff/haste_slicer_macro.toml``. The layout script makes each pin label a Magic port with its class and use. The GDS keeps only the label text, so the script also writes them into ``build/layout/haste_slicer.ports``, which ``tools/write_lef.tcl`` applies after reading the GDS; the LEF then carries DIRECTION and USE for every pin. ``tests/lef_pins.test`` checks the datasheet's two pin tables against the built LEF with ``tools/lef_pins.tcl``: every pin in both, the same direction, use and metal, and on its edge, along the whole edge for the straps.

Magic writes a pin as the one rectangle of the label's layer that holds the label, so anything else inside a strap ends its pin there. The first LEF's vss pin began at x = 80.09 um, at the vias that tied the channel shields into the bottom strap, and left 41% of the strap as obstruction. The shields now tie to the threshold's vss pad on fourth metal, and both straps are pins from end to end.

Checks
------

``signoff run signoff/haste_slicer_macro.toml --only drc,lvs,lef`` passes: no violation in KLayout's deck or Magic's full rules, the flattened layout matches ``cells/haste_slicer.spice`` with the five blocks' schematics, and the LEF passes. Antenna rules are not run.

The first build put the lp column 0.9 um from the rectifier's hold plates, under the 1.34 um that a MIM needs from unrelated third metal (capm.11). The channel moved 1.5 um to the right.

The first build of the thr route around the slicer split thr in LVS. The band's place, half-way between the slicer's top and the top edge, fell half a grid step off the 0.01 um grid, the via squares at its corners rounded 5 nm short, and Magic wrote them without their cuts. The script now puts every place it computes for a via on the 0.01 um grid.

Top-level wiring
----------------

``make wire-caps`` extracts the macro and its blocks (``signoff extract signoff/haste_slicer_macro.toml``) and writes the macro's capacitance on each net between the blocks, less what the blocks' own extractions put on their ports, into ``benches/macro_wires.inc``. The frames of ``signoff/haste_slicer.toml`` include it, since they simulate the blocks one by one. The largest loads are env (30.9 fF, the channel column and its shields), thr (25.9 fF, the longer route around the slicer and its shields) and lp (17.9 fF).

Couplings into the slicer's inputs
----------------------------------

``tools/wire_caps.tcl`` also lists every coupling capacitance into env and thr in the macro's extraction, each with its aggressor and the part that the blocks' own extractions hold (a block's two ports, or a port and an inner net, which the macro names after the instance, as xslc_o1). The rest is the top level. The table holds every coupling of 0.1 fF and more (``make wire-caps``, extracted layout). The swing is that of the aggressor at a decision, read from kick_step at typical on the macro's extraction with the nodes saved.

.. list-table::
   :header-rows: 1

   * - Victim
     - Aggressor
     - Swing
     - Macro (fF)
     - In the blocks (fF)
     - Top level (fF)
   * - thr
     - vss
     - supply
     - 30.22
     - 8.80
     - 21.42
   * - thr
     - vdd
     - supply
     - 4.86
     - 1.72
     - 3.14
   * - thr
     - lp
     - quiet, rail to rail only at a change of range
     - 2.46
     - 1.39
     - 1.06
   * - thr
     - env
     - small, the input itself
     - 2.15
     - 2.03
     - 0.13
   * - thr
     - xthr_tfast
     - small, the fast averager's plate, which follows thr
     - 2.07
     - 2.07
     - 0.01
   * - thr
     - xthr_tlp
     - quiet, the low-power averager's plate
     - 1.84
     - 1.84
     - 0.00
   * - thr
     - xslc_tail
     - small, 23 mV over the kick_step run
     - 1.73
     - 1.74
     - -0.01
   * - thr
     - xslc_o1
     - rail to rail, 0.35 to 1.76 V
     - 0.99
     - 0.94
     - 0.05
   * - thr
     - lpb
     - quiet, rail to rail only at a change of range
     - 0.85
     - 0.76
     - 0.09
   * - thr
     - xslc_d1
     - small, 28 mV over the kick_step run
     - 0.72
     - 0.72
     - 0.00
   * - env
     - vss
     - supply
     - 134.39
     - 104.56
     - 29.83
   * - env
     - vdd
     - supply
     - 13.13
     - 12.89
     - 0.24
   * - env
     - xrect_gate
     - carrier, 0.29 V at 433.92 MHz
     - 2.90
     - 2.90
     - 0.00
   * - env
     - thr
     - small, the input itself
     - 2.15
     - 2.03
     - 0.13
   * - env
     - xslc_tail
     - small
     - 1.36
     - 1.36
     - 0.00
   * - env
     - xrect_rs
     - quiet, the replica's source
     - 1.05
     - 1.05
     - 0.00
   * - env
     - xslc_d1
     - small
     - 0.94
     - 0.94
     - 0.00
   * - env
     - nbias
     - quiet, under 0.3 mV
     - 0.91
     - 0.91
     - 0.00
   * - env
     - xthr_tlp
     - quiet
     - 0.74
     - 0.74
     - 0.00
   * - env
     - xslc_o1
     - rail to rail
     - 0.61
     - 0.61
     - 0.00
   * - env
     - lp
     - quiet, rail to rail only at a change of range
     - 0.58
     - 0.00
     - 0.58
   * - env
     - xrect_vb
     - quiet, the follower's gate bias
     - 0.44
     - 0.44
     - 0.00
   * - env
     - two unnamed averager segments
     - quiet
     - 0.30 each
     -
     -
   * - env
     - lpb
     - quiet, rail to rail only at a change of range
     - 0.17
     - 0.00
     - 0.17
   * - env
     - rfin
     - carrier
     - 0.12
     - 0.12
     - 0.00

sout couples 0.021 fF onto thr, all of it inside the slicer (inn against its output stage), and neither sout nor dout couples onto env. The outputs stay some 45 um from both inputs.

The first routing took thr across the slicer on fourth metal between its d1 and o1 links, and the top level then added 0.31 fF from o1, 0.42 fF from d1, 0.14 fF from the tail and 0.93 fF from env to thr. Around the slicer the top level adds 0.05 fF from o1, where the last leg crosses the o1 link, and nothing measurable from d1 or the tail. The longer route adds 10.8 fF of load on thr, mostly to its shields and the vdd strap, against the averager's 3.6 pF.

What remains from o1 lies in the slicer: 0.94 fF of its own wiring, and the gate-drain charge of the four thr-side pair units, which the extraction does not list because it lies in the device model.

Kick
----

kick_step (``benches/kick_step.sp``) measures the move of env less thr against each decision on the macro's extraction, with a steady 300 mV carrier at the pin driven as in the macro's frame. A switch holds thr 20 mV under env through 20 kohm until 1.8 us, so that the averager starts settled, and charges of 190 fC over 0.1 us into thr then take env less thr across zero, down at 2.6 us and back up at 4.2 us. A second run is the same except that o1 is held at its own mean from shortly before each step, so that the slicer does not decide. The kick is the difference of the two runs 0.2 us after each dout edge of the first, less the difference that a quadratic fit of the 0.5 us before the step carries on, which takes the bench's own step and the pair's input charge out exactly. ``benches/kick_post.tcl`` measures it and ``tests/kick_step.test`` checks it on made-up runs with known kicks. The two runs take 24 to 26 s of analysis at a corner.

The row macro_kick holds the larger of the two moves to 0.3 mV at every corner. Today's macro misses it more than tenfold, so it stands in ``signoff/pending``. ``signoff sim signoff/haste_slicer_macro.toml kick_step --corner CORNER``, extracted layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - At dout's fall, first routing (mV)
     - At dout's rise, first routing (mV)
     - At dout's fall, around the slicer (mV)
     - At dout's rise, around the slicer (mV)
   * - typical
     - 4.02
     - -3.05
     - 3.92
     - -2.95
   * - slow_cold
     - 3.21
     - -2.41
     - 3.14
     - -2.34
   * - fast_hot
     - 4.92
     - -3.71
     - 4.80
     - -3.62
   * - hot_rc_high
     - 3.26
     - -2.59
     - 3.19
     - -2.53

Each decision swings o1 by 1.1 to 1.5 V. When o1 falls to about 0.35 V, 30 mV above the tail, the thr-side pair units enter triode, and their gate charge moves thr by about three times what the 4 fF of gate-drain overlap alone would. The route around the slicer removes about 0.1 mV. The macro's frame at fast_hot (``signoff sim signoff/haste_slicer_macro.toml macro_frame_fast_9 --corner fast_hot``, extracted layout) then counts 9 short pulses against 11 before, with no chip error and a least overdrive of 12.41 mV. The kick itself belongs to the first stage, whose folded cascode holds the pair's drains still (design note "Short pulses at the first threshold crossing, fast_hot"). A kick of 4.8 mV at fast_hot agrees with the macro's frame there. Near the first crossing env less thr moves about 2.9 mV/us, so each decision is undone until the mean has moved by one kick, about 1.6 us, and the frame's burst of short pulses runs from 16.48 to 18.0 us.
