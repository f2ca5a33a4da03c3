Hold-node decay read low
========================

The first rectifier bench read a hold-node decay slew of 0.61 V/us at typical against the 0.8 V/us budget.

Cause
-----

Two parts of the bench made the figure low. The slope was taken from 90% to 50% of a 90 mV drop, where by its weak-inversion slope (an estimate) the follower already carries about a third of the sink current again. Both inputs of the slicer pair were tied to env, which doubled the pair's gate load, while the top level puts only one side on env. The slope at typical, 0.77 V/us from 1 uA, also put env at about 1.3 pF with a 1 pF hold capacitor and its real loads, above the 1.1 pF that the budget assumed.

Fix
---

The bench drives the pair's inverting input from a copy of env, and takes the slope over the first 30% of the drop from the 300 mV level, where by the same estimate the follower carries under a tenth of the sink current. The hold capacitor is 0.85 pF. The slew is now 0.97, 0.89 and 1.05 V/us at typical, slow_cold and fast_hot (rectifier_op, signoff run, schematic).
