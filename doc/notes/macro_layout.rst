Assembled macro layout
======================

``layout/haste_slicer.tcl`` places the five drawn blocks from their own GDS and joins them with straight wires named one by one. Every block brings its ports up to small fourth-metal pads (the shared ``terminal`` primitive), so the top level reaches each port from above without crossing a block's own wiring. The macro is 196.3 by 123.5 um (24,243 um2), inside the 0.030 mm2 budget.

.. image:: ../haste_slicer_layout.png

Floorplan
---------

The rectifier sits upside down at the bottom left, so that rfin meets the left edge on the input capacitor's own third-metal plates (a 2.6 um wire) and the rectifier's bias pads and supply rails face the bias block above it. The slicer is mirrored above the bias block, so that inp and inn face the channel between it and the threshold, and the shaper sits to its left, so that sout and dout stay some 45 um from both slicer inputs. The threshold takes the right side, with its ports on its left edge.

In the channel, third-metal columns carry lp and lpb, then env and thr between three vss shields, each 0.4 um wide on a 1 um pitch. Fourth-metal legs join the columns to the pads. lpb passes under lp on third metal between the bias block and the slicer, because the two blocks order those pads oppositely. The supplies are fifth-metal straps along the bottom (vss) and top (vdd) edges, with 1.6 um fingers from each strap to each block's supply pads, so no two supply wires cross. The shields are tied to the vss strap at their foot.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Place (um)
   * - rfin
     - left
     - 3
     - 0, 40.54
   * - iref
     - left
     - 4
     - 0, 76.37
   * - dout
     - left
     - 4
     - 0, 98.58
   * - lp
     - bottom
     - 3
     - 73.5, 0
   * - vss
     - bottom, the whole edge
     - 5
     - strap 0 to 3.2 high
   * - vdd
     - top, the whole edge
     - 5
     - strap 120.3 to 123.5 high

The LEF is written from the GDS by ``make layout`` (CLASS BLOCK, each labelled pin on its metal, the rest of every layer as obstruction) and is judged by signoff's lef check in ``signoff/haste_slicer_macro.toml``.

Checks
------

``signoff run signoff/haste_slicer_macro.toml --only drc,lvs,lef`` passes: no violation in KLayout's deck or Magic's full rules, the flattened layout matches ``cells/haste_slicer.spice`` with the five blocks' schematics, and the LEF passes. Antenna rules are not run.

The first build put the lp column 0.9 um from the rectifier's hold plates, under the 1.34 um that a MIM needs from unrelated third metal (capm.11). The channel moved 1.5 um to the right.

Top-level wiring
----------------

``make wire-caps`` extracts the macro and its blocks (``signoff extract signoff/haste_slicer_macro.toml``) and writes the macro's capacitance on each net between the blocks, less what the blocks' own extractions put on their ports, into ``benches/macro_wires.inc``. The frames of ``signoff/haste_slicer.toml`` include it, since they simulate the blocks one by one. The largest loads are env (29.9 fF, the channel column and its shields), lp (18.0 fF) and thr (15.1 fF).

Coupling between the outputs and the slicer inputs, from the same extraction:

.. list-table::
   :header-rows: 1

   * - Nets
     - Coupling (fF)
   * - sout to env
     - 0.000
   * - sout to thr
     - 0.032
   * - dout to env
     - 0.000
   * - dout to thr
     - 0.000

The 0.032 fF between sout and thr lies inside the slicer (inn against its output stage) and equals the slicer's own extraction. The top level adds none.
