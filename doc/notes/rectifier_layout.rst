Rectifier layout
================

The rectifier is drawn by ``layout/rectifier.tcl``, which ``make layout`` runs in Magic to write ``build/layout/rectifier.gds`` and, from it, ``build/layout/rectifier.lef``. Every device is a cell of the kit's own generator, placed at its centre and wired by the script on first to fourth metal, and the painting primitives come from ``layout/primitives.tcl``. The cell is flattened before the GDS is written. The schematic is ``cells/rectifier.spice`` with its junction and wire estimates removed, since the extraction now carries both.

.. figure:: ../rectifier_layout.png

   The drawn rectifier, 68.94 by 62.14 um.

Placement
---------

The plates take the upper two thirds of the cell. The input array stands at the left edge as two columns of two 20 um units. The left column is mirrored, so the two top plates (the gate) face the gap between the columns and are joined there by one fourth-metal strip, while the bottom plates (rfin) lie towards the outer edges and are joined across the gap on third metal. The bottom plates reach the cell's left edge, where the macro brings rfin in. The hold column stands to the right of the input array as one mirrored column of two 20.47 um units, with its vss contact strip towards the input array and its env top plates towards the right edge.

Both resistor rows lie under the hold plates, so that the vss plate screens them. The gate bias is one row of twelve 33.3 um segments and the replica drop one row of four 36.25 um segments, each segment a res_high_po of 0.35 um width joined to the next on first metal. Each row enters and leaves at its foot and has a dummy segment at each end, tied to its own guard ring. The schematic keeps four segments of 100 um and one of 145 um, and LVS compares the series sums (399.6 um and 145 um). Each extra segment adds a contact head of about 0.7 kohm and 0.25 um of effective length in the kit's model. On the drop this adds about 2.7 kohm (2%), which lifts the rest level of env by 2.7 mV at fast_hot. On the gate bias the 7 kohm that it adds does not matter.

The devices lie in a strip below the plates, from left to right:

* the sink row, four 2/4 units on nbias and a dummy at each end, in a substrate ring
* the replica source row beside it, two 2/4 PMOS units on prect and two dummies, in an n-well ring
* one deep n-well holding two isolated p-wells split by an n-well strip, the replica's (body rs) and the follower's (body env)
* the replica diode (4/2) under the drop row's lower end

The sink and source units are turned so that their gate heads face along the row, and neighbouring units of one gate share a head, as in the slicer's tail row. The 10 um decoupling plates stand over the rows they feed, nbias to vss over the sink row and prect to vdd over the source row. Each top plate leaves by a fourth-metal tab to the bottom edge, where its port is labelled, so a line from the bias block meets its plate before it reaches a gate.

The follower is drawn as four fingers of 8 um and the replica as two of 8 um, each with its guard ring as the body, tied to its source strips. The follower stands under the gate row's first segment, which drops straight onto the follower's upper gate bar, and the input array's gate tab joins them on fourth metal. The deep n-well's tap ring is on vdd, and the follower's drains go to its right side. The deep n-well keeps 7.6 um from the source row's n-well, where the rules ask for 4.5 um.

A routing channel between the strip and the plates carries env on second metal to the right edge, and rs and vb on third metal to the two rows' feet. vss runs on a first-metal rail along the bottom edge, with the vdd rail on second metal above it. Two rules of the MIM layer set the wiring under and near the plates: no via2 may stand under a MIM (capm.8), and third metal that does not belong to a plate must keep 1.34 um from it (capm.11). For this reason the hold plates reach the resistor rings through a stack at their contact strip, and the step from each decoupling plate down to its gate head sits below the ring.

Ports
-----

Every port is labelled once on metal in the top cell, in the order of the schematic.

=======  =======  ==========================================================================
Port     Layer    Place
=======  =======  ==========================================================================
rfin     metal 3  bottom plates of the input array, which reach the left edge
env      metal 2  channel track, ending at the right edge, which faces the threshold and slicer
nbias    metal 4  tab from the nbias decoupling plate to the bottom edge
prect    metal 4  tab from the prect decoupling plate to the bottom edge
vdd      metal 2  rail along the whole bottom edge
vss      metal 1  rail along the whole bottom edge, under the vdd rail
=======  =======  ==========================================================================

Isolated p-well extraction
--------------------------

Before the cell was drawn, one nfet of 4/0.15 from the generator was placed in a 12 by 10 um deep n-well drawn by the kit's ``deep_nwell_draw``, with a substrate ring outside, and run through ``signoff extract``. Magic extracts the transistor as ``sky130_fd_pr__nfet_01v8`` with w = 4 and l = 0.15, the schematic's name and sizes, and its body on the p-well net. It extracts the p-well to deep n-well junction as capacitance only (10.3 fF to vdd for about 80 um2 of p-well, at 120 aF/um2 of area and no sidewall term). Magic's rules define a device there only under the photodiode marker. A schematic that carried the junction as ``sky130_fd_pr__diode_pw2nd_05v5`` failed the match ("diode_pw2nd_05v5: 0 in the layout, 1 in the schematic"). The schematic therefore writes no junction, and the former estimates ``cj_fol`` and ``cj_rep`` are gone with the wire estimates. The junction's leakage is not simulated. It is reverse biased by the rest level below vdd at every corner.

Results
-------

The figures come from ``signoff run signoff/rectifier.toml``, which ended SIGNOFF PASS (lock, drc, lvs, pex, lef and spec), and from ``signoff extract signoff/rectifier.toml rectifier`` for the capacitances.

=====================  =================================================================================
Check                  Result
=====================  =================================================================================
Area                   4,284 um2 (68.94 by 62.14 um), within the 5,000 um2 budget
DRC                    no violation in KLayout's deck or Magic's full rules
LVS                    22 devices and 6 ports match, after series resistors and parallel units merge
                       and the shorted dummies drop
LEF                    CLASS BLOCK, 68.94 by 62.14 um, 6 pins, no metal outside a PIN or OBS
Wiring capacitance     419 fF in all (rectifier.wiring_fF), 225 fF of which is the plates' own coupling
=====================  =================================================================================

Magic puts capacitance between each MIM unit's top-plate metal 4 and its bottom-plate metal 3, which the kit's model already counts (Threshold layout, section Extracted wiring on the plates). A lone input array extracts 149.3 fF across its plates and 3.9 fF from its top plates to the substrate, and a lone hold column 75.4 fF and 3.2 fF. The table separates these from the wiring.

====================  =========  ===============================================================
Node and other side   fF         Content
====================  =========  ===============================================================
gate to vss           5.13       3.9 of it the input plates' own, the rest the gate tab and lines
gate to vdd           1.14       line over the deep n-well ring
gate to env           2.89       follower's gate bars over its own p-well and source strips
gate to rs, vb        0.62       channel crossings
gate to rfin          149.48     149.3 of it the input plates' own
env to vss            84.35      75.4 the hold plates' own, 3.2 their top plates, 5.7 wiring
env to vdd            12.89      about 5.5 the follower's p-well (46 um2), the rest source strips
                                 beside the drains and the track over the wells
env to other nets     2.61       rs 1.05, nbias 0.91, vb 0.44, rfin 0.12, rd 0.09
====================  =========  ===============================================================

The gate carries 6.3 fF to vss and vdd, against a budget of 15 fF. env carries 27 fF apart from the hold plates' own coupling, against a budget of 90 fF.

rectifier_alone drives the drawn cell from the 50 ohm carrier source of ``benches/carrier_source.inc``, with its ac calibration, feeds nbias from 1 uA into two sink units and prect from 1 uA into two source units, and loads env with 0.18 pF. That value is the drawn slicer's inp and the drawn threshold's env input together, read at 1 MHz in a small-signal run at typical with the slicer decided. The schematic column is the same bench with ``--schematic``, on the schematic without estimates.

===========  ======  ===================  ===================
Corner       vdd     step_200_mv, drawn   step_200_mv, schematic
===========  ======  ===================  ===================
typical      1.62    27.33                27.42
typical      1.98    27.68                27.77
slow_cold    1.62    27.92                28.00
slow_cold    1.98    28.23                28.31
fast_hot     1.62    26.51                26.61
fast_hot     1.98    26.91                27.01
hot_rc_high  1.62    26.62                26.70
hot_rc_high  1.98    27.05                27.14
===========  ======  ===================  ===================

The row holds the step at 25 mV or more. The drawn cell loses 0.08 to 0.10 mV against the schematic.

In the whole-macro configuration the drawn rectifier runs with the drawn slicer and threshold. The schematic column below is the rectifier's schematic with its former estimates, with the same drawn slicer and threshold.

==================  ==============  ==============  ==============  ==============
Figure              fast_hot 1.62,  fast_hot 1.62,  typical 1.8,    typical 1.8,
                    drawn           schematic       drawn           schematic
==================  ==============  ==============  ==============  ==============
step_200_mv         25.481          25.538          26.657          26.704
step_300_mv         40.758          40.474          42.211          41.971
tail_margin_mv      110.85          108.91          137.42          135.65
prect_vsd_mv        582.80          585.03          553.83          557.19
pair_vds_300_mv     498.83          500.30          487.49          488.78
decay_v_per_us      1.120           1.132           1.031           1.042
env_rest_v          0.6863          0.6836          0.7663          0.7638
==================  ==============  ==============  ==============  ==============

At typical the 200 mV step reads 26.461 mV at 1.62 V and 26.809 mV at 1.98 V, against 26.510 and 26.854 mV on the schematic. Every rectifier_op row holds at both corners. The runs were ``signoff sim signoff/haste_slicer.toml rectifier_op --corner fast_hot --at vdd=1.62`` and ``--corner typical``. The other two corners and the frames were not run on the drawn rectifier here.

Failures met
------------

The first build failed DRC in two places. The dummy ties of the kit's resistor rows reach 0.6 um outward from each guard ring, and the two rows stood 0.63 um apart, so the ties of one row met those of the other (li.3, li.c2 and mcon.2 in both decks). The rows now stand 1.6 um apart. The lone third-metal pads of four via stacks were under the 0.24 um2 minimum (met3.6, m3.6), and they are now 0.5 um squares.

The same build failed LVS with 12 nets against 10. The rfin label stood in the 1.2 um gap between the plate rows, on no metal, so rfin was open, and the follower's drain track stopped 0.16 um short of its strap to the ring, so the drains floated. The label now stands on the lower plate, and the track reaches the strap.

With the follower drawn as eight fingers of 4 um and the replica as four of 4 um, the cell passed DRC and LVS but missed its row. rectifier_alone read 24.75 mV at fast_hot and 1.62 V (26.61 mV on the schematic), and env rested 14.6 mV above the schematic's level. In the whole-macro configuration envelope_step_200mv read 23.58 mV and envelope_step_300mv 38.38 mV. The kit's nfet_01v8 model is binned by width, and at l = 0.15 a 4 um finger falls in the bin from 3 to 5 um, while the schematic's single 32 and 16 um devices fall in the bin of 7 um and wider. The follower is now four fingers of 8 um and the replica two, both in the schematic's bin, which brought the figures to those above at the cost of a deep n-well 3.3 um taller. A finger under 7 um wide must not come back in either device.

Not covered
-----------

Antenna rules are not run. Wire resistance is not extracted (the configuration keeps parasitics "c"). Mismatch is not simulated on the extracted cell. The p-well junctions are present only as Magic's area capacitance.
