Slicer pair headroom under a 1 V carrier
========================================

Once rectifier_op carried a 1 V carrier, the row slicer_pair_headroom_1000mv (pair Vds at the envelope's high level, at least 100 mV) was missed at three of the four corners on the slicer with the mirror-loaded first stage, whose pair drain is the node d1. The figures were read as v(xslc.d1) - v(xslc.tail) with ``signoff sim signoff/haste_slicer.toml rectifier_op --corner typical,slow_cold,fast_hot,hot_rc_high`` (blocks from their extracted layouts).

.. list-table::
   :header-rows: 1

   * - Corner
     - env at 1 V, high level (V)
     - Pair Vds at 1 V (mV)
     - Pair Vds at 300 mV (mV)
     - 9% step at 1 V (mV)
   * - typical
     - 1.581
     - 21.6
     - 487.5
     - 141.2
   * - slow_cold
     - 1.596
     - 2.3
     - 183.0
     - 98.8
   * - fast_hot
     - 1.506
     - 336.1
     - 839.4
     - 140.0
   * - hot_rc_high
     - 1.510
     - 27.8
     - 461.5
     - 131.4

At 1.62 V and typical the pair kept 5.4 mV, and at 1.98 V 142.6 mV. The 9% step at 1 V stays far above its 38 mV row everywhere, so the rectifier still delivers the signal and the slicer's first stage loses it.

Cause
-----

The pair's drains sit one PMOS source-gate voltage of the mirror load below vdd, so the pair is saturated only while env stays below about vdd less that voltage plus the pair's threshold. At 1 V the envelope rises to 1.51 to 1.60 V, so the pair and then the tail leave saturation at every corner with a 1.62 or 1.8 V supply. Only fast_hot at 1.98 V keeps the pair in saturation.

Fix
---

The first stage becomes a folded cascode. PMOS folding sources hold the pair's drains (da and db) a saturation voltage below vdd, so the pair stays saturated with env up to above 1.9 V at slow_cold. The row is measured on the folded stage as v(xslc.da) - v(xslc.tail).
