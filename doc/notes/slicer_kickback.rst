Short pulses at the first threshold crossing, fast_hot
=====================================================

Once the slicer had its own gate line (design note "Slicer output reaching the envelope"), the short dout pulses left every frame but one case. At fast_hot the fast frames still show a burst where the settling threshold first crosses the envelope's low level in the preamble, near 16.5 us. frame_fast_9 counts 2 pulses shorter than a quarter chip there (124 and 151 ns, in CI with the five blocks extracted and the top-level loads of benches/macro_wires.inc), against the row's bound of 1. The assembled macro's own frame, from the extraction of the whole macro, counted 11 pulses of 150 to 185 ns from 16.48 to 18.0 us with the first routing of thr. No chip is wrong and the least overdrive keeps its row (12.44 mV in frame_fast_9, 12.35 mV in the macro's frame).

Cause
-----

At that crossing env less thr moves by only a few millivolts a microsecond, because the threshold approaches the low level along its own exponential. Each decision swings the first-stage output o1 nearly from rail to rail, and the gate-drain overlap of the four pair units on the inn side (about 4 fF by the kit's overlap capacitance) couples that swing onto thr, whose 3.6 pF averager capacitor then moves by about 1.4 mV against the decision. The kick is a hand estimate, not a simulated figure. While env less thr lies inside that kick, each decision undoes itself after one slicer delay, and the output relaxes at about twice the delay.

The first macro routing ran the thr wire along the slicer's d1 link on fourth metal for 11 um, which raised the coupling from thr to d1 from 0.72 fF (slicer alone) to 1.71 fF. The wire now crosses the slicer midway between the d1 and o1 links, which leaves 1.14 fF (``make wire-caps``).

Status
------

The rows fast_9pct_short_pulses and macro_short_pulses stay in the pending list at fast_hot. The fix that the analysis points to is a small hysteresis in the slicer, larger than the kick and well inside the 9 mV least-overdrive budget (for example a switched current of about 0.15 uA into the first stage's mirror, set by sout), which changes the drawn slicer and its offset and delay rows. It has not been built.
