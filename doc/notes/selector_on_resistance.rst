Threshold selector open at slow_cold
====================================

The first threshold selector used transmission gates of 1/0.5 NMOS and 2/0.5 PMOS devices. threshold_tc at slow_cold (ss, 1.62 V, -40 C, schematic) read an on-resistance of 3.15 Mohm with thr at 1.0 V, above the 1 Mohm budget.

Cause
-----

At 1.0 V on a 1.62 V supply both halves of the gate sit close to their thresholds at -40 C, and the half-micron channels left too little drive.

Fix
---

Each selector is now an NMOS 2/0.15 and a PMOS 8/0.15 device. threshold_tc then reads 23.7 kohm at slow_cold and 0.75 kohm at fast_hot (schematic). The larger switch charge is harmless because the selector changes state only with the range pin.
