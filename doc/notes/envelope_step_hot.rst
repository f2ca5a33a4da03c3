Envelope step at fast_hot
=========================

The 9% envelope step at env under a 200 mV carrier fell below the 25 mV budget at fast_hot (ff, 1.98 V, 125 C). Four follower sizes were tried, each with its replica (rectifier_op at fast_hot, schematic).

.. list-table::
   :header-rows: 1

   * - Follower and replica
     - Step at 200 mV, fast_hot
     - Replica PMOS source at slow_cold
   * - 4/1
     - 23.3 mV
     - 232 mV (with a 75 um drop and a 1 pF hold capacitor)
   * - 16/1
     - 22.9 mV
     - 221 mV
   * - 16/0.5
     - 23.9 mV
     - 216 mV
   * - 32/0.15
     - 25.2 mV
     - 234 mV

Cause
-----

The follower conducts for a small part of each carrier cycle, and at 433.92 MHz its channel cannot follow the gate in the quasi-static way that the budget assumed. Its gate-source capacitance also couples the carrier onto the hold node, which lowers the gate-source swing that the rectification sees. Both losses grow at 125 C, where the transistor's slope factor times the thermal voltage is largest.

Fix
---

A 32/0.15 follower has a short channel and little gate capacitance. It meets the budget at every corner, with 25.2 mV at fast_hot as the thinnest case. An 8/0.15 device gave 25.1 mV but left the replica's PMOS source at 190 mV at slow_cold.

Time step and input capacitor
-----------------------------

With 200 ps steps the 25.2 mV above held only by the simulator's step error. rectifier_op now takes 50 ps steps, which read 24.97 mV at fast_hot with the 2 pF input capacitor. The loss that remains in the circuit, apart from the slope factor, is the gate's own capacitance of about 70 fF (the follower's overlap and the poly fringe of the 400 kohm gate bias) against the input capacitor. A wider follower lowers its slope loss but adds gate capacitance, and 48/0.15 gave 24.6 mV. Raising the input capacitor to 3.3 pF in four 20 um units gives 25.33 mV at fast_hot, 25.68 mV at hot_rc_high, 26.27 mV at typical and 26.94 mV at slow_cold (rectifier_op at 50 ps, one corner at a time with signoff sim, schematic). A 4 pF capacitor gave only 0.08 mV more, and a gate bias of 800 kohm 0.19 mV more at the cost of a gate time constant of 2.6 us, so neither was kept.

At the lowest supply
--------------------

The step shrinks with the supply at 125 C. At ff, 125 C and 1.62 V with res and cap low, a crossing of the specification's ranges, the first circuit with its 2 pF capacitor read 24.69 mV. With the 3.3 pF capacitor it reads 25.02 mV on the schematic and 25.06 mV with the drawn slicer and threshold (rectifier_op, ``signoff sim --corner fast_hot --at vdd=1.62``). A 48/0.15 follower read 24.93 mV and an 800 kohm gate bias 25.06 mV there. The row envelope_step_200mv is now held at 1.62 V and at 1.98 V at every corner (``at`` in the configuration), so CI keeps this case.

Margin for the drawn rectifier
------------------------------

Once the slicer's gate line moved to a branch of its own, the step at ff, 125 C and 1.62 V read 24.78 mV on the schematic (25.07 mV with the slicer still on nbias, rectifier_op, ``signoff sim --corner fast_hot --at vdd=1.62``), under the row before any drawn parasitic. The remaining loss that the circuit can reduce is the carrier coupled onto env through the follower's gate-source and gate-body capacitance, some 30 to 40 fF against the hold node. The hold capacitor is now two 20.47 um units (1.7 pF), the sink four 2/4 units (2 uA) so that the decay slew stays at about 1.1 V/us, and the replica 16/0.15, half the follower's width at half its current, so that the rest level does not move. The step reads 25.54 mV there, and 25.44 mV with 10 fF more on the gate and 50 fF more on env as the budget for the drawn rectifier's wiring. The other rows of rectifier_op keep their margins (slicer tail 108.9 mV against 100 mV at fast_hot and 1.62 V, replica PMOS source 212.6 mV against 200 mV at slow_cold). The cost is 1 uA of supply current.
