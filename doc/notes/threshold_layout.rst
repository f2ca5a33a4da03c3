Threshold layout
================

The threshold block is drawn by ``layout/threshold.tcl``, a Magic batch script that ``make layout`` runs in ``build/layout``. It places the kit's own device generators and wires them with plain rectangles. The schematic in ``cells/threshold.spice`` uses the same units, so LVS compares device for device.

Units
-----

Magic's MIM generator draws at most 30 by 30 um a device, so each averager capacitor is an array of unit plates in parallel. The resistor chains are folded into segments that lie in one row under their own plates.

.. list-table::
   :header-rows: 1

   * - Averager
     - Resistor
     - Capacitor
     - Plate array
   * - fast
     - 52 segments of res_high_po, 0.35 by 37.8 um, in series
     - 4 units of 21.4 by 21.4 um
     - 2 columns of 2, 47.7 by 44.8 um
   * - low-power
     - 52 segments of res_high_po, 0.35 by 37.8 um, in series
     - 8 units of 24.32 by 24.32 um
     - 2 columns of 4, 53.6 by 102.5 um

Each segment adds a contact head of about 0.7 kohm in the kit's model, so 52 segments of 37.8 um give the same 2.0 Mohm as the former twenty of 100 um. The unit plates were chosen so that threshold_tc at typical stays within 0.1% of the former figures. The units' larger perimeter makes up for the wire estimates, which extraction now replaces.

.. list-table:: threshold_tc, schematic, ``signoff sim signoff/haste_slicer.toml threshold_tc --corner C``
   :header-rows: 1

   * - Corner
     - tau_fast_us before
     - tau_fast_us now
     - tau_lp_us before
     - tau_lp_us now
   * - typical
     - 8.19
     - 8.20
     - 20.12
     - 20.13
   * - slow_cold
     - 9.77
     - 9.83
     - 24.02
     - 24.16
   * - fast_hot
     - 6.82
     - 6.79
     - 16.73
     - 16.64
   * - hot_rc_high
     - 11.26
     - 11.32
     - 27.81
     - 27.94

The spread over the corners widens by about 0.5% at each end, because the contact heads, with their own temperature coefficient, are now a larger share of the chain. ron_worst_kohm is unchanged (2.88, 23.7, 0.75 and 1.68 kohm).

Placement
---------

The cell measures 113.86 by 111.58 um (12,704 um2). The low-power plates stand at the right. The fast plates stand at the top left, and the selector lies below them, beside the thr bus.

Each plate array has two columns drawn by the generator with ``ny`` units each. The left column is mirrored, so the two top plates face each other across the gap and are joined there by one metal 4 strip, while the bottom-plate contacts lie on the outer edges. The bottom plates are joined on metal 3 across the gap. The metal 4 strip continues below the array to a via stack that brings the top plate (tfast or tlp) down to metal 2.

Each resistor row is one generator cell of 54 segments with its own substrate guard ring. Adjacent segments are joined on metal 1, alternately at the top and the bottom, so the chain enters and leaves at the bottom. The end segment on each side is a dummy with both ends tied to the guard ring, so LVS drops it as shorted. The fast row is centred under its plates, and the low-power row lies at the foot of its plates, where its pads reach the lines below.

The selector devices are four generator cells (NMOS 2/0.15 and PMOS 8/0.15 a side), each in its own guard ring. Source and drain are taken out sideways on metal 1, the gate upwards and the guard ring downwards, and metal 2 stubs reach horizontal metal 3 buses (thr, lp, lpb, tfast, tlp, vss, vdd). The PMOS guard rings tie their n-wells to vdd, and the NMOS and resistor guard rings tie the substrate to vss. env and vss reach both averagers through metal 3 trunks at the left edge. Every port is labelled on metal 3 in the top cell.

The kit's generators report a plate cut to 30 um or any other size they refuse only as a message on stderr, and then draw the reduced device. The script stops with a non-zero exit on any such message, and also checks each generated cell's parameters against the ones asked for. A fast plate of 42.75 um stops it with "Capacitor width must be <= 30.0". The MOS generator prints a bounding-box diagnostic on stdout for every device, and that line is not treated as a message.

Results
-------

``make layout`` followed by ``signoff run signoff/threshold.toml`` ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck nor in Magic's full rules
   * - lvs
     - circuits match uniquely (two resistor chains, two plate arrays and four transistors after series and parallel merging; four shorted dummies dropped)
   * - pex
     - threshold.wiring_fF = 762 fF
   * - area
     - threshold.area_um2 = 12,704 um2
   * - run time
     - 5.6 s wall, 9.5 s CPU

threshold_alone drives env through 40 kohm with a 0.2 V step, selects the fast range with lp and lpb from 10 kohm sources, and loads thr with 50 fF. Its row holds tau_fast_us between 5.84 and 11.9 us at every corner.

.. list-table:: threshold_alone, tau_fast_us
   :header-rows: 1

   * - Corner
     - extracted (signoff run)
     - schematic (signoff sim --schematic)
   * - typical
     - 8.46
     - 8.03
   * - slow_cold
     - 10.09
     - 9.63
   * - fast_hot
     - 7.04
     - 6.64
   * - hot_rc_high
     - 11.65
     - 11.13

Extracted wiring on the plates
------------------------------

The extracted time constants read about 5% above the schematic. Almost all of the difference is the capacitance that Magic's extraction puts between the top plate's metal 4 and the bottom plate's metal 3 inside each MIM unit, where the capm top plate itself lies between them. A lone unit from the generator extracts 40.9 fF across its plates beside the device at 21.4 um, and 52.4 fF at 24.32 um, about 4.4% of its capacitance. In the block this makes 164 fF of the 177 fF from tfast to vss and 419 fF of the 452 fF from tlp to vss. The kit's MIM model already holds the plate's fringe in its perimeter term, so this part is counted twice, and the wiring proper on tfast and tlp is about 13 fF and 33 fF.

The units were not shrunk to offset it, because the layout would then be about 4% fast in silicon. With the extracted threshold in place of the schematic, threshold_tc in the macro configuration reads tau_fast_us of 8.62, 10.29, 7.19 and 11.84 us and tau_lp_us of 21.1, 25.2, 17.5 and 29.1 us at typical, slow_cold, fast_hot and hot_rc_high. The hot_rc_high rows of 11.9 and 29.7 us then keep 0.5% and 2% to spare.

The frames at hot_rc_high show what the longer time constants cost (signoff sim of each frame bench at hot_rc_high, all blocks but the threshold from their schematics). The low-power row of 9 mV is missed there with the former schematic already.

.. list-table:: least_overdrive_mv at hot_rc_high
   :header-rows: 1

   * - Threshold netlist
     - frame_fast_9
     - frame_lp_9
   * - former schematic (one plate, twenty segments)
     - 10.43
     - 8.62
   * - this schematic
     - 10.38
     - 8.57
   * - extracted layout
     - 9.89
     - 8.04

All six runs counted every chip with no error.

Failures met
------------

The first run failed DRC in two places. Magic's met1.6 and KLayout's m1.6 flagged the lower gate contact of each MOS cell, whose metal 1 of 0.067 um2 is below the 0.083 um2 minimum once nothing connects to it. The pad is now widened to 0.6 by 0.23 um. Dropping that contact instead (generator option botc 0) made the cell asymmetric, so the devices moved against their wiring and both PMOS wells lost their tie to vdd (LVS: 10 nets against 8), and that change was taken back. Magic's met4.5b and KLayout's m4.5ab flagged the metal 4 lead from the plates to the via stack, 1.2 um wide and 0.395 um from the plates' metal 4, under the 0.4 um spacing for wide metal. The lead now fills the whole gap between the top plates and merges with them.
