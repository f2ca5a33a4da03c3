Bias currents against the plan
==============================

Three bias budgets of the architecture were changed once the first circuit ran.

The mirror unit is a 2/4 NMOS device at 0.5 uA, and the reference diode is two such units, so that every branch is a whole number of units and each range switch turns off whole units.

The low-power tail is 1.0 uA (two units) instead of 0.8 uA, which is not a whole number of 0.5 uA units. A smaller unit would have multiplied the device count of every mirror and the frame benches' CPU time with it. The low-power slicer delay at 10 mV is 282 ns at typical even at 1.0 uA (slicer_delay, schematic).

The second stage sinks 1.0 uA in the fast range and 0.5 uA in the low-power range, half of the tail instead of the tail's equal. The single 4/1 PMOS of the second stage loads o1 lightly, and the lower sink keeps its source-gate voltage near the load's. Power at typical is 11.7 uW in the fast range and 9.5 uW in the low-power range (frame_fast_9 and frame_lp_9, schematic), inside both budgets.
