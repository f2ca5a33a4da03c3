Co-simulated logic after an ac analysis
=======================================

The frames calibrate their carrier source with an ac run at 433.92 MHz ahead of the transient, so that the pin carries the stated amplitude behind the 50 ohm source. With the clock recovery co-simulated through d_cosim, an ac analysis ahead of the transient in the same ngspice process leaves the logic dead for the whole transient. Its outputs stay low, no chip strobe comes and locked never rises.

This was run on a small deck with the RTL's compiled image (``build/cdr/haste_cdr.vvp``), its adc and dac bridges, a 4 MHz clock, a reset and a 250 kHz square wave on din, over 40 us (ngspice-45, Icarus 13). With a 1 MHz ac point ahead of the transient, ngspice printed the lines below, and v(valid) stayed at 0 and v(locked) ended at 0. The same deck without the ac point locked and strobed chips.

.. code-block:: text

   This VVP simulation has already run and can not be reused
   Instance: acdr   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.
   Instance: acdr   Message: Warning: mismatched XSPICE/co-simulator output counts: 6/0.

Cause
-----

Icarus's runtime runs a compiled simulation once in a process. The ac analysis sets up the d_cosim instance and starts the simulation, and the transient's setup then finds it already run. The instance gets no ports from the co-simulator (0 of its 4 inputs and 6 outputs), and ngspice goes on with a warning only, so the frame runs to its end and the logic's columns are flat.

Fix
---

A frame with the logic runs no analysis before its transient. Its carrier correction for the 50 ohm divider is the fixed value ``kcal_fixed`` (1.0004) of ``benches/pin_correction.inc``. The bench pin_correction compares that value with an ac run of the whole macro in a process of its own at every corner, and the row pin_correction_error holds the difference to at most 0.1%. Frames without the logic keep their own ac calibration.

A frame whose logic is dead can't pass unseen, because the frame measurement counts every counted chip without a strobe as an error (cdr_errors).
