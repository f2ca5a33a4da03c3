Real-number model
=================

``model/haste_slicer.sv`` describes the macro as four blocks updated every 5 ns. Its pins are
those of the macro, with the carrier given as its envelope amplitude at rfin in volts (a real),
and lp and dout as logic. It runs in Icarus (``iverilog -g2012``). ``model/haste_slicer_tb.sv``
drives it with the frame envelopes of the transistor benches (carrier off for one chip, edges of
2.5% of a chip) and writes dout's edges and each counted chip's least overdrive.

Equations
---------

Rectifier. env settles at ``ENV_REST_V + ENV_GAIN * (rfin - ENV_KNEE_V)`` above the knee. It rises
towards that level with the time constant ``ATTACK_NS`` and falls as
``d env / dt = -DECAY_V_PER_US * (1 - exp(-(env - level) / DECAY_TAIL_V))``. The fall law is the
sink's slew while the follower is off, with an exponential tail as the follower's weak-inversion
current returns. It is solved exactly over each step.

Threshold. Two first-order averagers with ``TAU_FAST_US`` and ``TAU_LP_US`` are both charged from
env at all times, and lp selects one as thr.

Slicer. The overdrive past the trip point, ``env - thr - OFFSET_V``, is taken as linear across a
step and integrated from the moment it crosses zero. The decision changes when the integral reaches
``K_*_VNS``, and dout follows ``T0_*_NS`` plus the shaper's delay later. For a sharp step of
overdrive od the delay is ``t0 + k / od``, with t0 and k for each edge in each range. A return
across the trip point before the decision starts the integral again.

Shaper. ``SHAPER_RISE_NS`` and ``SHAPER_FALL_NS``.

Fitting
-------

The model bench (``model/bench.tcl``, bench ``model`` of the whole-macro configuration) runs
these decks at each corner through the corner's header and netlist, with the slicer and the
threshold extracted, and writes the parameters into its run folder as ``model_params.svh``.

=====================  ==================================================================
Deck                   Parameters
=====================  ==================================================================
fit_rectifier          rest level, and env at 300 mV and at the 9% low level (gain and
                       knee); attack and fall time of sharp 9% steps on env's mean over
                       one carrier period; the sink's slew after the carrier stops
fit_threshold          63% times of a 0.2 V step from a 40 kohm source in both ranges,
                       towards the source's final level, over 240 us
fit_slicer             trip point from a dc sweep; delays to sout and from sout to dout
                       for sharp steps of 10 and 30 mV past the trip point, both edges,
                       both ranges
=====================  ==================================================================

The delay law is fitted with the input's 0.5 ns ramp after the trip point taken into account. The
fall tail is found from the sharp step's 63% fall time and the slew, which fixes it uniquely. A fit
without an answer (a delay that rises with overdrive, a fall faster than the slew allows, a step
response that never reaches 63%) stops the bench with a non-zero exit.

Fitted parameters
-----------------

From ``signoff sim signoff/haste_slicer.toml model --corner typical,slow_cold,fast_hot,hot_rc_high``
on the final circuit, slicer and threshold extracted.

=======================  =========  =========  =========  ===========
Parameter                typical    slow_cold  fast_hot   hot_rc_high
=======================  =========  =========  =========  ===========
ENV_REST_V (V)           0.7644     0.8155     0.7025     0.7286
ENV_GAIN                 0.832      0.847      0.809      0.816
ENV_KNEE_V (mV)          52.2       48.4       56.0       58.9
ATTACK_NS                26.5       25.1       28.1       34.8
DECAY_V_PER_US           0.980      0.897      1.065      0.880
DECAY_TAIL_V (mV)        31.9       28.7       35.4       37.6
TAU_FAST_US              8.42       10.05      7.03       11.58
TAU_LP_US                21.02      25.10      17.50      29.07
OFFSET_V (mV)            -0.43      -0.64      -0.42      -0.49
T0_FAST_RISE_NS          16.8       13.3       23.8       18.2
K_FAST_RISE_VNS          0.381      0.173      0.633      0.399
T0_FAST_FALL_NS          25.6       27.9       26.9       27.3
K_FAST_FALL_VNS          0.555      0.500      0.566      0.549
T0_LP_RISE_NS            58.7       44.4       91.5       63.5
K_LP_RISE_VNS            1.60       0.70       2.71       1.78
T0_LP_FALL_NS            88.4       94.6       88.3       89.6
K_LP_FALL_VNS            2.15       1.81       2.23       2.14
SHAPER_RISE_NS           10.1       13.6       8.9        9.2
SHAPER_FALL_NS           0.9        2.1        0.0        1.0
=======================  =========  =========  =========  ===========

The split between slicer and shaper is taken at sout's crossing of vdd/2, which is not the
shaper's own trip point. The shaper delays are the mean over both ranges and both overdrives,
while sout's slower edges in the low-power range make the shaper's rising delay there about 14.5 ns
against 5.7 ns in the fast range (typical). The model's fast rising edge is therefore about 4.4 ns
late, which is part of its rising-edge error below. The averager time constants agree with
the block bench threshold_tc (8.42/10.05/7.02/11.56 us fast and 21.0/25.1/17.5/29.0 us
low-power in the clean-clone CI run).

Agreement with the transistors
------------------------------

The compared figure is the delay from the chip boundary of the last rising and the last falling
envelope step of the 20-chip 1010 preamble (9% index, 300 mV, fast range, after the carrier has
been off for one chip) to dout crossing vdd/2. The transistors are the whole macro with the slicer
and threshold extracted, the model is run with the fitted offset, and the row model_delay_agreement
takes the worse edge.

============  ===============  ===============  ==========  ==========  =========
Corner        rise, circuit    fall, circuit    rise, model fall, model error
============  ===============  ===============  ==========  ==========  =========
typical       70.5 ns          109.6 ns         75.3 ns     115.2 ns    6.85%
slow_cold     59.5 ns          130.0 ns         57.7 ns     126.0 ns    3.03%
fast_hot      92.1 ns          103.6 ns         98.6 ns     111.0 ns    7.11%
hot_rc_high   66.6 ns          146.9 ns         74.3 ns     158.2 ns    11.55%
============  ===============  ===============  ==========  ==========  =========

PRBS frames
-----------

Each frame holds 1000 counted chips after the preamble, with the carrier off before it and the
data starting with a 0 bit, at 300 mV. Each is run with the fitted offset and with the offset moved
by minus and plus three times 1.72 mV, the largest offset sigma of the recorded mismatch runs
(``OFFSET_SIGMA_V`` in the testbench). Errors are counted as in the transistor frames. The least
overdrive is past the slicer's trip point, offset included. Every one of the 96 frames of the run
above had zero errors. Least overdrive in mV, offset at -3 sigma / fitted / +3 sigma:

=========  =====================  =====================  =====================  =====================
Frame      typical                slow_cold              fast_hot               hot_rc_high
=========  =====================  =====================  =====================  =====================
fast 9%    8.46 / 13.62 / 10.58   7.61 / 12.77 / 11.88   8.00 / 13.16 / 9.26    5.92 / 11.08 / 11.70
fast 15%   17.54 / 22.70 / 19.40  17.46 / 22.62 / 21.32  16.25 / 21.41 / 17.33  15.89 / 21.05 / 21.12
fast 20%   24.46 / 29.62 / 26.04  24.98 / 30.14 / 28.41  22.53 / 27.69 / 23.42  23.49 / 28.65 / 28.20
fast 30%   36.84 / 42.00 / 37.70  38.43 / 43.59 / 40.85  33.73 / 38.89 / 34.11  37.06 / 42.22 / 40.63
lp 9%      8.35 / 13.51 / 10.61   7.49 / 12.65 / 11.93   7.89 / 13.05 / 9.25    5.74 / 10.90 / 11.76
lp 15%     17.30 / 22.46 / 19.49  17.20 / 22.36 / 21.45  16.01 / 21.17 / 17.35  15.58 / 20.74 / 21.27
lp 20%     24.09 / 29.25 / 26.20  24.57 / 29.73 / 28.64  22.17 / 27.33 / 23.48  23.04 / 28.20 / 28.46
lp 30%     36.14 / 41.30 / 38.05  37.63 / 42.79 / 41.34  33.09 / 38.25 / 34.30  36.29 / 41.45 / 41.15
=========  =====================  =====================  =====================  =====================

The least overdrive at the fitted offset agrees with the transistor frames within 1.3 mV
(frame_fast_9: 12.33/11.78/11.99/9.99 mV, frame_lp_9: 13.64/12.96/13.51/11.25 mV in the clean-clone
CI run), so the model's margins can be read as the circuit's. The weakest case is 9% at
hot_rc_high with the offset 3 sigma low, 5.7 mV.

Planted fault
-------------

``tests/faults/threshold_fast_plates_x10.patch`` draws the fast averager with twenty rows of plate
units instead of two. Under it the model bench fits TAU_FAST_US = 78.3 us at typical, every fast
frame loses all 1000 chips (prbs_errors = 12000, least overdrive -89.9 mV), and the whole circuit
no longer slices the preamble, so model_delay_agreement gets no figure. The fault entry judges
model_prbs_errors.

Run time
--------

One corner takes about 3 minutes of wall time and 5 minutes of CPU: the whole-circuit step (41 us
of carrier, run beside the fits), fit_rectifier (83 s), fit_slicer (44 s), and 24 model frames
(53 s in Icarus).
