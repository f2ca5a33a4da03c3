Bias line kicked by the slicer's switched units
===============================================

In the low-power frame at hot_rc_high the least overdrive was 8.6 mV, against 10.4 mV in the fast frame with the same preamble residue. Within each chip, env after an edge sat a few millivolts off its final level and relaxed over about 4 us, so the start of the middle half lost about 2.4 mV of overdrive.

Cause
-----

In the low-power range the eight switched tail units and the three switched sink units were turned off at their sources, which left the nodes ts and ks floating. When the second stage swung out from rail to rail, ks followed it through the off units and coupled through their gate-source capacitance into nbias, which moved by 21 to 25 mV for about 200 ns. nbias also sets the prect branch, so the rectifier's replica node vb moved by 50 to 77 mV, and the 400 kohm gate bias of the follower integrated that pulse into a gate shift of about 9 mV that decayed with its own time constant of 1 to 2 us. The follower carried the shift onto env. In the fast range the source switches are on, so no node floats and the effect is small.

Fix
---

The switched units now have their own gate line nsw, passed from nbias by an NMOS on lpb and held at vss by another in the low-power range, with their sources on vss. A short preamble burst at hot_rc_high with the averagers started at their mean (a scratch deck, not committed, schematic) shows nbias moving by 3 to 4.5 mV at each output edge instead of 21 to 25 mV, vb by 11 mV instead of 77 mV, and env flat within 1 mV over the chip.
