Slicer output reaching the envelope
===================================

With a steady 300 mV carrier and the slicer's inverting input moved 20 mV either side of env at 250 kHz, env settled 2.2 to 3.3 mV lower while sout was high than while it was low. The step opposed each decision, so it took about 3 mV from the least overdrive, and where env minus thr lay inside it the comparator relaxed into bursts of short dout pulses while the threshold settled.

.. list-table::
   :header-rows: 1

   * - Circuit
     - typical
     - slow_cold
     - fast_hot
     - hot_rc_high
   * - slicer tail on nbias (step in mV)
     - 2.70
     - 2.20
     - 3.30
     - 2.93

The figures come from feedback_step on the circuit before the fix, one ``signoff sim signoff/haste_slicer.toml feedback_step --corner C`` for each corner, slicer and threshold extracted, bias, rectifier and shaper from their schematics. The frames on that circuit, each run the same way and measured by today's frame script, counted these dout pulses shorter than a quarter chip:

.. list-table::
   :header-rows: 1

   * - Frame
     - typical
     - slow_cold
     - fast_hot
     - hot_rc_high
   * - frame_fast_30
     - 0
     -
     -
     -
   * - frame_fast_9
     - 5
     - 5
     - 3
     - 3
   * - frame_lp_9
     - 0
     - 0
     - 0
     - 0
   * - frame_fast_9_200mv
     - 5
     - 2
     - 6
     - 4

Cause
-----

Each sout edge kicked the slicer's tail gates, which shared nbias with the rectifier's sink and the prect branch. The kick moved prect, the replica node vb followed, and the 400 kohm gate bias of the follower integrated it into a gate shift with a time constant of about 1.3 us. The shift had the sign of the edge that made it, so the envelope moved against the decision.

Fix
---

The slicer's tail and sink gates have their own line nslc, a PMOS unit on prect into an NMOS diode of their own, so that the slicer's kicks land on a diode that sets nothing in the rectifier. nbias and prect also get 0.2 pF of MIM decoupling where they enter the rectifier. The row feedback_step holds the step under 0.9 mV (a tenth of the 9 mV least-overdrive bound) at every corner, and each frame holds at most one dout pulse shorter than a quarter chip over the whole frame. With the split, feedback_step reads 0.013 mV at typical (``signoff sim``, before the decoupling was added); the figures at every corner are those of CI in the README.
