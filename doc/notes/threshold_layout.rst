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
     - 4 units of 21.1 by 21.1 um
     - 2 columns of 2
   * - low-power
     - 52 segments of res_high_po, 0.35 by 37.8 um, in series
     - 8 units of 24.26 by 24.26 um
     - 2 columns of 4

Each segment adds a contact head of about 0.7 kohm in the kit's model, so 52 segments of 37.8 um give the same 2.0 Mohm as the former twenty of 100 um. The plates were first drawn as 21.4 um and 24.32 um units, which kept threshold_tc at typical within 0.1% of the former single plates. Two runs then moved them. The extracted fast averager at hot_rc_high read 11.84 us against its row's 11.8 us, so both units were made 1.5% smaller. The crossing at ss, -40 C and 1.62 V with res and cap low then put the low-power averager at 14.52 us against 14.6 us, so the low-power unit went back up to 24.26 um, which centres that averager between its two extremes. The units now leave about 2% at each end of both rows.

.. list-table:: threshold_tc in the whole-macro configuration, ``signoff sim signoff/haste_slicer.toml threshold_tc --corner C``, with and without ``--schematic``
   :header-rows: 1

   * - Corner
     - tau_fast_us, schematic
     - tau_fast_us, extracted
     - tau_lp_us, schematic
     - tau_lp_us, extracted
   * - typical
     - 7.98
     - 8.42
     - 20.03
     - 21.02
   * - slow_cold
     - 9.57
     - 10.05
     - 24.04
     - 25.10
   * - fast_hot
     - 6.61
     - 7.02
     - 16.55
     - 17.48
   * - hot_rc_high
     - 11.02
     - 11.56
     - 27.80
     - 29.02

The extracted figures read about 5% above the schematic, for the reason given under "Extracted wiring on the plates" below.

Placement
---------

The cell measures 113.8 by 111.3 um (12,670 um2). The low-power plates stand at the right. The fast plates stand at the top left, and the selector lies below them, beside the thr bus.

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
     - threshold.wiring_fF = 755 fF
   * - area
     - threshold.area_um2 = 12,670 um2

threshold_alone drives env through 40 kohm with a 0.2 V step, selects the fast range with lp and lpb from 10 kohm sources, and loads thr with 50 fF. It reads the fast averager at thr and the low-power one at its plate, which is charged in both ranges. The configuration adds the corner cold_rc_low (ss, 1.62 V, -40 C, res and cap low), where the averagers are fastest, to the four locked corners. The rows hold tau_fast_us from 5.84 to 11.8 us and tau_lp_us from 14.6 to 29.6 us, the span of the macro's own averager rows over its corners.

.. list-table:: threshold_alone on the extracted layout, ``signoff run signoff/threshold.toml``
   :header-rows: 1

   * - Corner
     - tau_fast_us
     - tau_lp_us
   * - typical
     - 8.23
     - 20.73
   * - slow_cold
     - 9.83
     - 24.77
   * - fast_hot
     - 6.86
     - 17.23
   * - hot_rc_high
     - 11.35
     - 28.71
   * - cold_rc_low
     - 5.95
     - 14.87

Extracted wiring on the plates
------------------------------

The extracted time constants read about 5% above the schematic. Almost all of the difference is the capacitance that Magic's extraction puts between the top plate's metal 4 and the bottom plate's metal 3 inside each MIM unit, where the capm top plate itself lies between them. A lone unit from the generator extracts 40.9 fF across its plates beside the device at 21.4 um, and 52.4 fF at 24.32 um, about 4.4% of its capacitance. In the block this makes 164 fF of the 177 fF from tfast to vss and 419 fF of the 452 fF from tlp to vss. The kit's MIM model already holds the plate's fringe in its perimeter term, so this part is counted twice, and the wiring proper on tfast and tlp is about 13 fF and 33 fF.

The units were not shrunk by the whole 4%, because the layout would then be fast in silicon by as much. They were moved by 1.5% only where a row needed it, as described under Units.

Failures met
------------

The first run failed DRC in two places. Magic's met1.6 and KLayout's m1.6 flagged the lower gate contact of each MOS cell, whose metal 1 of 0.067 um2 is below the 0.083 um2 minimum once nothing connects to it. The pad is now widened to 0.6 by 0.23 um. Dropping that contact instead (generator option botc 0) made the cell asymmetric, so the devices moved against their wiring and both PMOS wells lost their tie to vdd (LVS: 10 nets against 8), and that change was taken back. Magic's met4.5b and KLayout's m4.5ab flagged the metal 4 lead from the plates to the via stack, 1.2 um wide and 0.395 um from the plates' metal 4, under the 0.4 um spacing for wide metal. The lead now fills the whole gap between the top plates and merges with them.

Shrinking the fast plates moved their bottom-plate tab 0.3 um along the row, so that its via on metal 2 stood 0.015 um from the pad of the fast row's first dummy segment, which is also on vss. Both decks flagged the slit between them (m2.2). A metal 2 strip now joins the tab's via and the dummy's pad, and each averager array is placed so that its lower edge stays where it was.
