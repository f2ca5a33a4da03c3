Model decay law
===============

The first model let env fall at the sink's constant slew (0.98 V/us at typical) until it met its
new level, and rise with an exponential attack fitted from the first crossing of the 63% level.
Against the whole circuit's preamble step at typical it gave 66.7 ns for the rising and 67.2 ns for
the falling edge, where the transistors gave 70.5 ns and 109.6 ns, a 38.7% error on the falling
edge against the 20% limit of model_delay_agreement.

Cause
-----

A 9% step moves env by only 41 mV. Over most of that fall the follower is not off, since its
weak-inversion current returns exponentially as env nears the carrier's new peak level, so the hold
node settles with a tail rather than at the slew. The overdrive grows slowly behind the crossing,
and the slicer needs longer to integrate its k. The first crossing of the 63% level also came
early on the rising edge, because the carrier's ripple on env (about 8 mV peak to peak) crosses
before the mean does.

Fix
---

The fall follows ``-slew * (1 - exp(-excess / v_tail))``. v_tail is fitted from the 63% fall
time of a sharp 9% step at each corner (31.9 mV at typical, about the follower's slope factor times
kT/q), and the slew from the carrier's stop as before. Both step responses are read from env's mean
over one carrier period. The falling delay at typical became 114.7 ns and the error 7.1%; on the
final circuit the errors are 6.85/3.03/7.11/11.55% at typical, slow_cold, fast_hot and hot_rc_high
(doc/model.rst).
