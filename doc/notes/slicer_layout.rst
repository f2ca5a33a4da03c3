Slicer layout
=============

The slicer is drawn by ``layout/slicer.tcl``, which ``make layout`` runs in Magic to write ``build/layout/slicer.gds``. Every transistor is a cell of the kit's own generator, placed at its centre and wired by the script on first to fourth metal. The script stops with a non-zero exit on any message from the generator and reads back the drawn W, L, fingers and multiplier of each device. The cell is flattened before the GDS is written.

Placement
---------

The tail row lies along the bottom of the cell. Its ten tail and four sink units are turned by 90 degrees, so that their gate heads face along the row, and neighbouring units on the same gate line share one head. The eight switched tail units and the three switched sink units form the nsw group on the left. The always-on units xn_k1, xn_t1 and xn_t2 form the nbias group at the right end. The two groups are 3.18 um apart at the break, as the dummies are from the row, so each group keeps its own heads. Every unit has its source strapped down to the substrate ring on first metal. A dummy with gate, source and drain on ``vss`` closes each end.

The gate line switches xn_gd and xn_gp stand under the break, between the row and the substrate ring, with their gates towards the ring. The nsw drain of xn_gd lies straight under the last nsw head and the nbias drain of xn_gp straight under the first nbias head, and both are joined to their heads on first metal. A second-metal link takes nsw on to the far side of xn_gp, and the source of xn_gd goes to the vss strap of the unit beside it. The sink units sit at the right of the nsw group, next to xn_k1, so that the out track runs only from the second stage's drain to xn_k1.

The input pair stands above the left half of the tail row as two rows of four 4/2 units, ABBA over BAAB, with a dummy at both ends of each row. The PMOS mirror is interdigitated the same way in two rows of 8/1 units, with dummies tied to ``vdd``. The mirror and the 2/0.5 second stage share one n-well ring to the right of the pair, and the second stage lies between the ring and the mirror. A substrate ring surrounds the tail row and another the pair, and the two are joined on first metal.

Wiring
------

In each matched row every drain is turned to the middle, so that the two middle drains meet on a first-metal bridge. The outer drains and the sources go to second-metal tracks that run through the middle of the devices. The contacts of the pair (40% of W), the mirror (20%) and the second stage (40%) cover only that middle band. Fully contacted strips put about 1 fF more on each drain, which o1 cannot afford. No device carries more than 2 uA, so the shorter contact adds no drop of note.

Third-metal straps join the two rows of each block. The d1 and o1 straps of the pair and of the mirror are joined by two fourth-metal links 5.5 um apart, and the second stage's gate drops straight from the o1 link. Its drain runs straight down to the out track of the sink units. The d1 and o1 tracks, straps and links are drawn at minimum width, apart from a 0.6 um stub at the second stage's gate. The tail strap runs from the middle of the pair to the tail track of the row.

Ports
-----

The ports are labelled in the top cell.

======  =======  ===================================================
Port    Layer    Place
======  =======  ===================================================
inp     metal 2  trunk over the left dummy column of the pair
inn     metal 2  trunk over the right dummy column of the pair
out     metal 3  strap from the second stage to the sink units
nbias   metal 1  shared gate head of xn_k1 and xn_t1
lp      metal 1  gate head of xn_gd, widened away from the break
lpb     metal 1  gate head of xn_gp, widened away from the break
vdd     metal 1  n-well ring, top side
vss     metal 1  substrate ring of the tail row, bottom side
======  =======  ===================================================

Results
-------

The figures come from ``signoff run signoff/slicer.toml`` on the split tail row, which ended SIGNOFF PASS. The delay is that of ``benches/slicer_alone.sp`` on the extracted layout. The schematic row is the same bench on ``cells/slicer.spice`` without wire loads (``signoff sim signoff/slicer.toml slicer_alone --schematic``).

=============================  ==========  =========  =========  ===========
Figure                         typical     slow_cold  fast_hot   hot_rc_high
=============================  ==========  =========  =========  ===========
delay_10mv_ns, extracted       92.0        88.6       94.2       92.6
delay_10mv_ns, schematic       71.4        69.3       73.1       71.9
=============================  ==========  =========  =========  ===========

The slower edge is the rising one at every corner except fast_hot, where the falling edge is slower by 1.0 ns. The row holds at 100 ns. On the previous tail row, with the switched units turned off at their sources, the extracted delay was 92.7, 89.4, 94.8 and 93.4 ns at the same corners.

=====================  ====================================================================================
Check                  Result
=====================  ====================================================================================
Area                   1454 um2 (44.8 by 32.5 um)
DRC                    no violation in KLayout's deck or Magic's rules
LVS                    33 devices and 8 ports match
Wiring capacitance     107 fF in all, 10.5 fF of it on o1 and 5.3 fF on out (extracted netlist of the run)
Planted fault          caught by lvs
=====================  ====================================================================================

Delay over budget on the first draw
-----------------------------------

The first draw used fully contacted devices, three second-metal buses across each row and 17 to 20 um links between the pair and the mirror. It passed DRC and LVS, but slicer_alone read 119 ns at typical and 121 ns at fast_hot on the extracted layout.

Cause
~~~~~

o1 carried 22.7 fF of wiring, 8.1 fF of it to d1, against the 10 fF that the schematic estimated. Each fully contacted 8/1 drain adds 1.6 fF, and d1 and o1 ran side by side on parallel buses and links. On the schematic at typical, capacitance added from o1 to ground cost about 1.5 ns for each fF, and capacitance from o1 to d1 about twice that.

Fix
~~~

The contacts were cut to the band under the tracks, the drains were turned to the middle of each row, the o1 bus and the d1 bus of a row were separated by the source track, the links were moved 5.5 um apart, the d1 and o1 wires were drawn at minimum width, and the second stage was placed under the o1 link. o1 now carries 10.5 fF, 2.7 fF of it to d1, which brought the delay at fast_hot to 94.8 ns on the previous tail row.

Not covered
-----------

Antenna rules are not run. Mismatch is not simulated on the extracted cell, and the offset row still holds on the schematic only. The margin to the 100 ns row is 5% at fast_hot, so any later wiring on o1, such as a probe or a change of the second stage, must be checked against this bench.
