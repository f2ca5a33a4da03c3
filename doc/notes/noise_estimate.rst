Slicer input noise estimate
===========================

The slicer's input-referred noise is an estimate from .noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is taken at a DC operating point that stands in for the envelope under a carrier. The slicer_noise bench makes it in the fast range, with the rectifier and the threshold as the slicer's sources (env on inp, thr on inn), the bias block, the shaper with the dout load of the other benches, and the top-level wire estimates.

Operating point
---------------

A carrier has no DC operating point, so the rectifier is held at rest behind its 50 ohm source. Two noiseless DC sources lift both slicer inputs by cm_rise (0.20 V), the rise of env under a 300 mV carrier, which puts the pair at the common mode of the frame benches. A third noiseless source (vin) in series with inp nulls the slicer's own offset. A DC sweep in 0.1 mV steps and then one in 1 uV steps find where sout crosses vdd/2, and vin is set there, so the slicer works at its linear gain. The same source is the input that the noise is referred to. The deck names the sparse solver, because KLU breaks .noise.

Noise is taken at sout. The gain is then the slicer's own, and the shaper acts only as its load. Its noise, divided by the slicer's gain of 74 to 80 dB, does not show.

Band and integration
--------------------

The band starts at 500 Hz, the inverse of a 1000-chip fast-range frame (2 ms), and ends at the slicer's -3 dB bandwidth, which an .ac run at the same operating point measures. The noise grid has 50 points a decade and is started just under 500 Hz (482 to 499 Hz), so that its last point falls on the bandwidth.

This bandwidth belongs to the slicer together with its sources, not to the slicer alone. At typical the gain from vin to sout is 80 dB up to a few kilohertz, rises by about 1.5 dB near 12 kHz, and falls to a shelf near 64 dB between 150 and 500 kHz. With both slicer inputs held by ideal DC sources instead (a scratch run of the same deck at typical, outside CI and not recorded), the nulled slicer keeps 80 dB up to 2.7 MHz, and with only inn held the shelf remains. The drop therefore comes through env. It is consistent with the path in the design note "Bias line kicked by the slicer's switched units": sout couples onto nbias, which moves the replica node vb, and the follower's 400 kohm gate bias carries that onto env until the 3.3 pF input coupling shorts it above about 120 kHz. The band of the row ends at the -3 dB point as defined, and the wider bands under Contributors show what lies above it.

The post script (benches/noise_post.tcl) integrates the input-referred power density (inoise_spectrum squared) over the band by the trapezoid rule and prints its root as noise_uv_rms. ngspice's own integrated input noise is not used, because it applies one gain to each frequency step and reads about 1% high where the gain changes. The script refers every source's output density to the input with the gain at its frequency, sums the powers by block, and prints each block's share of the noise power. A file whose sources do not add up to the total output density within 1% at every frequency fails.

Results
-------

All figures come from ``signoff sim signoff/haste_slicer.toml slicer_noise --corner NAME``, with the slicer and the threshold simulated from their extracted layouts and the bias, rectifier and shaper as schematics.

===========  =========  ===========  =========  ===============  ==============  ===========  ==========
Corner       Null (mV)  Common mode  Gain (dB)  Bandwidth (kHz)  Noise (uV rms)  Top of band  Poly ratio
                        (V)                                                      (nV/rtHz)
===========  =========  ===========  =========  ===============  ==============  ===========  ==========
typical      -0.447     0.964        80.0       25.7             50.2            341          0.9994
slow_cold    -0.672     1.016        74.3       27.8             53.5            334          0.9993
fast_hot     -0.217     0.903        79.5       29.4             54.1            339          0.9995
hot_rc_high  -0.215     0.929        77.5       21.8             59.3            428          0.9991
===========  =========  ===========  =========  ===============  ==============  ===========  ==========

The largest figure, 59.3 uV at hot_rc_high, puts a six-sigma excursion at 0.36 mV. That is inside the 9 mV least-overdrive row, beside the 10.0 to 13.6 mV that the 9% frames at 300 mV measure and the 1.63 mV offset sigma. The slicer_input_noise row holds the figure to 1500 uV at every corner.

Contributors
------------

Shares of the noise power in the band, from the same runs, are listed below. Flicker is the share of all 1/f noise, whatever its block.

===========  ====  =========  ======  =========  =======
Corner       Bias  Threshold  Slicer  Rectifier  Flicker
===========  ====  =========  ======  =========  =======
typical      52%   23%        13%     12%        53%
slow_cold    61%   17%        10%     12%        61%
fast_hot     43%   29%        15%     12%        43%
hot_rc_high  55%   21%        11%     13%        50%
===========  ====  =========  ======  =========  =======

The bias block leads. The flicker noise of its prect mirror (xn_pr1, xn_pr2) and of its reference diodes (xn_ref1, xn_ref2) moves env through the rectifier's replica and sink. Below the averager's corner, near 20 kHz, thr follows env and the two cancel at the pair, so this noise reaches the slicer mostly in the top half of the band. The threshold's 2 Mohm averager gives its thermal noise at thr, flat at about 180 nV/rtHz up to the same corner. The slicer's share is mainly the flicker noise of its input pair. The rectifier's own devices (the replica diode, the replica source, the follower) give the rest.

Above the band the input-referred density falls, to about 65 nV/rtHz at 1 MHz at typical. A run of the same bench at typical with its noise grid carried on to 5 MHz, made outside CI and not recorded, read 129 uV to 1 MHz and 168 uV to 4.9 MHz. Six times the latter is 1.0 mV, still well inside the 9 mV least overdrive.

Poly resistors
--------------

ngspice's noise from the kit's poly resistors is checked in the same bench. One threshold segment (res_high_po, 0.35 um by 37.8 um, 36 to 48 kohm over the corners) carries 0.1 uA with its far end on a 1 pF capacitor, and its noise power density at 100 kHz is divided by 4kTR at the corner's temperature. The ratio is 0.999 at every corner (table above), so the resistors make thermal noise and the threshold's share is real. The poly_resistor_noise row holds it between 0.8 and 1.25.

What the estimate leaves out
----------------------------

Under a real carrier the follower conducts in short pulses near the carrier's peaks. Its noise, and the noise of the bias line that feeds it, is then cyclostationary, and noise near 433.92 MHz and its harmonics folds down into the envelope band. .noise at a DC operating point cannot see that folding, so the rectifier's share above is the share at rest. The estimate also leaves out noise above the slicer's -3 dB bandwidth (see Contributors), the low-power range, and mismatch, since each corner is simulated with nominal devices.
