Slicer tail and pair headroom
=============================

Once the rectifier bench printed the tail voltage, the slicer tail had 160 mV at the low level of a 200 mV carrier at typical, against its saturation voltage plus 0.1 V (about 200 mV). Raising the rest level alone would have cost the same amount at two other limits, the replica's PMOS source at slow_cold (232 mV against 200 mV) and the pair's Vds under a 300 mV carrier at slow_cold.

Cause
-----

The rest level was one diode gate-source voltage plus a 75 mV poly drop, and the pair's gate-source voltage at its current density matched the diode's, so the tail sat only the drop plus the envelope's rise above ground. The body effect of the pair, whose sources sit above the substrate, took another 20 to 30 mV.

Fix
---

Three changes work together. The poly drop is 145 um long (about 145 mV). The follower and replica are 32/0.15 devices, whose lower gate-source voltage returns the replica's PMOS source to 234 mV at slow_cold, and whose drain-induced barrier lowering raises the rest level at fast_hot, where the tail's saturation voltage is highest. The pair is four 4/2 units a side, which lowers its gate-source voltage. The tail row now compares the tail with the saturation voltage of a unit on the same bias line, at each corner, because that voltage runs from 78 mV at slow_cold to 123 mV at fast_hot. The margins are 136, 144 and 127 mV at typical, slow_cold and fast_hot, and the pair has 185 mV at slow_cold (rectifier_op, signoff run, schematic).

Note that a short-channel follower makes the rest level follow vdd through its drain-induced barrier lowering. The envelope drives both slicer inputs, so a slow supply change is common to both, but supply ripple within the threshold's time constant reaches the slicer as a difference.
