Averager time constants high
============================

With MIM plates of 44.6 um and 70.6 um on a side, threshold_tc at typical (schematic) measured 8.71 us and 20.98 us against the 8 us and 20 us targets.

Cause
-----

The plate sizes were set from the kit's nominal area capacitance alone. The fringe of each plate, the selector, the wire estimates and the slicer's gate add a few percent, and the resistor segments read slightly above 100 kohm at typical.

Fix
---

The plates were reduced to 42.75 um and 68.9 um on a side. threshold_tc now reads 8.19 us and 20.12 us at typical, 9.77 us and 24.0 us at slow_cold, and 6.82 us and 16.7 us at fast_hot (signoff run, schematic).
