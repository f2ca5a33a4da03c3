Slicer delay over budget
========================

With a 2 uA tail, a 1 uA second-stage sink, a 4/1 second-stage device and a 4 um long first shaper stage, slicer_delay (schematic) read 156 ns at 10 mV overdrive at typical and 237 ns at fast_hot, against the 100 ns budget.

Cause
-----

At 10 mV the pair steers only about 0.4 uA, which must slew o1 by about 0.8 V from the rail that the previous chip left it at. The gate of the second stage and the load drains set the capacitance of o1. On the rising dout edge the second-stage sink must also discharge out against the shaper's 4 um input gates.

Fix
---

The tail is 5 uA in the fast range, the second stage is a 2/0.5 PMOS device with a 2 uA sink, and the first shaper stage is 1 um long. The slicer_delay figures are now 83 ns at typical, 83 ns at slow_cold and 87 ns at fast_hot (signoff run, schematic). The first shaper stage still draws at most 0.21 uA on average at one edge a chip (shaper_crowbar at fast_hot), inside its 0.5 uA budget.

Widening the mirror load to four 8/2 units a side, tried for pair headroom, brought the falling delay back to 100 to 105 ns, because the mirror node d1 grew. Four 4/1 units a side were fast (77 ns at fast_hot) but raised the offset sigma to 2.02 mV. Four 8/1 units a side give 1.63 mV with the delays above.
