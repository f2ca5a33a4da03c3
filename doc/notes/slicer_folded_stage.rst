Folded first stage: sizing and layout failures
==============================================

The slicer's first stage is a folded cascode: the NMOS pair of four 4/2 units a side feeds two PMOS folding sources of six 1/8 units each, PMOS cascodes fold the signal current into an NMOS mirror of two 0.5/8 units a side, and the mirror output o1 drives an NMOS second stage with a PMOS source of four 1/8 units. Five failures were met on the way to the sizes in cells/slicer.spice. Figures are from ``signoff sim signoff/haste_slicer.toml BENCH --corner X``, on the schematic (``--schematic``) or with the slicer extracted, as stated.

Folding-source headroom and offset
----------------------------------

The first folding sources were 1/8 units, at a large overdrive so that their gm stays about a third of the pair's. Their diode in the bias block then needs a source-gate voltage of 1.40 V at slow_cold (1.62 V supply), which leaves the pslc line 0.22 V above vss for the cascode-gate drop and the line's sink. Wider 4/4 units need only 1.23 V there, but their gm is close to the pair's, and the offset sigma rose from 1.14 to 1.80 mV at typical (30 samples, schematic). 2/8 units gave 1.52 mV and 108 ns of delay at 10 mV. The 1/8 units were kept. The sink of the pslc line is a stack of four 2/4 units, which needs only about 0.1 V, and the cascode-gate drop is 100 um of res_high_po (about 50 mV in the fast range), so the line keeps 0.17 V at slow_cold and every row of the slicer and rectifier benches holds there.

Mirror gate capacitance
-----------------------

With a mirror of two 2/8 units a side the falling delay at 10 mV was 102 to 108 ns (schematic, typical). The four mirror gates are about 0.36 pF, and with the mirror's gm of about 13 uS they make a pole near 27 ns in half of the signal path. Units of 0.5/8 have a quarter of the area and half of the gm, so their share of the offset is unchanged and the pole is four times faster. The delay fell to 74 ns.

o1 wiring
---------

The first layout put the mirror and the second stage at the right end of the tail row, 17 um below the cascodes, and the hysteresis switch at the top of the n-well. With that layout extracted the delay at 10 mV was 106 ns at typical against 76 ns on the schematic. Removing each net's extracted capacitors in turn showed o1 as the main cause (6.8 fF of wiring, about 2.6 ns a femtofarad), then hs (the hysteresis source node, which discharges into o1 through the switch), db and da. The mirror and the second stage now sit in a substrate ring of their own beside the pair, right under the cascodes, the hysteresis chain ends beside its switch, and the cascodes are 2 um wide instead of 4. o1 carries 4.5 fF of wiring.

o1 high level at fast_hot
-------------------------

Even so the delay read 112 ns at fast_hot (extracted). In the high state o1 rises to within about 0.1 V of db, 1.71 V at 1.98 V, and the falling edge spent 82 ns coming down from there before reaching the second stage's trip point near 0.55 V. A 0.42/1 PMOS from o1 to vss with its gate on vss, its threshold raised by the body, now holds o1 near 1.1 V. It is off where the second stage trips, and the hysteresis and offset did not move. The delay at 10 mV is 56 to 59 ns at the four corners with the slicer extracted.

Hysteresis lost at 125 C
------------------------

The hysteresis, set by about 40 nA from the pmos line while out is low, read 0.36 mV in the low-power range at fast_hot against 1.6 mV at typical. There the hysteresis current is about 10 nA, and the minimum-length switch leaked nearly as much with its gate at vdd. A 0.5 um long switch leaks far less, and the low-power hysteresis is now 1.63 to 2.01 mV at the four corners (extracted).

Measuring the hysteresis
------------------------

A dc sweep of the input up and down gave a hysteresis of zero in the fast range and a negative one in the low-power range. ngspice lost convergence inside the bistable band and restarted the point with gmin stepping, which lands on either branch. The slicer_hysteresis bench therefore ramps the input at 10 uV/us in a transient, each way, and reads the trip points from dout. The ramp lags the slicer by about 0.1 mV in the fast range and 0.15 mV in the low-power range at each trip, so the width it prints is high by about 0.2 and 0.3 mV. For the same reason the noise bench, whose dc sweep could no longer find the balance point, holds sout at mid-rail through a noiseless servo with a 1e12 s time constant.
