haste-slicer datasheet
======================

haste-slicer is an ASK data slicer for SKY130. It takes a 433.92 MHz carrier, amplitude-modulated
at a 9 to 30% index, from a 50 ohm source and delivers Manchester chips on dout at 500 kchip/s, or
at 200 kchip/s in its low-power range. It is a hard macro of five analog blocks and holds no logic
that acts while data is received.

Operation
---------

The carrier is coupled by 3.3 pF onto the gate of a body-tied NMOS follower, whose gate is biased
through 400 kohm from a replica. The follower charges a hold capacitor at each carrier peak against
a 2 uA sink, so env follows the carrier's envelope, about 0.83 V for each volt of carrier above a
knee near 50 mV, on a rest level of 0.70 to 0.82 V. An RC averager of poly resistors and MIM plates
forms the threshold thr from env with a time constant of 8 us in the fast range and 20 us in the
low-power range. Both averagers are charged at all times, so a change of range finds its threshold
settled. A two-stage comparator slices env against thr, and three inverters drive dout. dout is high
while the carrier is at its high level.

The comparator's first stage is a folded cascode. Its NMOS pair has its drains a saturation voltage
below vdd, on two PMOS folding sources, so the pair stays saturated with env up to the envelope of
a 1 V carrier at 1.62 V, and PMOS cascodes fold the signal current into an NMOS mirror whose output
drives an NMOS second stage. Near a decision the pair's drains move by a few tens of millivolts
only, which keeps the kick of a decision onto thr under 0.1 mV. While dout is high, a current of
about 40 nA (10 nA in the low-power range) lifts the first stage's output, which gives the slicer a
hysteresis of about 1.4 mV in either range. The margins of this datasheet count half of it against
the least overdrive.

A frame starts with the carrier off. The 20-chip 1010 preamble charges the averager to the middle
of the envelope's two levels before the first data chip. The slicer's tail units are switched at
their gates by lp, which sets 4 uA of tail current in the fast range and 1 uA in the low-power
range. The folding sources and the second stage's source hang on a PMOS line of the slicer's own,
whose sink falls to a quarter in the low-power range, so they follow the tail.

The supply current is the sum of the branches below, at typical. The reference current on iref is
counted, as it is in every power figure of this datasheet.

================================================  ==========  ==============
Branch                                            Fast (uA)   Low-power (uA)
================================================  ==========  ==============
Reference current on iref                         1.0         1.0
prect branch of the bias                          1.0         1.0
Slicer NMOS line nslc                             0.5         0.5
Slicer PMOS line pslc                             0.5         0.125
Follower sink                                     2.0         2.0
Replica stack                                     1.0         1.0
Folding sources (tail plus two cascode currents)  6.0         1.5
Second stage, while dout is high                  2.0         0.5
Hysteresis, while dout is high                    0.04        0.01
Shaper, mean                                      under 0.02  under 0.01
================================================  ==========  ==============

Over a frame dout is high for about half of the time, so the sum is about 12.5 uA in the fast
range and 7.1 uA in the low-power range.

Pins
----

======  =========  ======  ==================================================================
Pin     Direction  Use     Function
======  =========  ======  ==================================================================
vdd     inout      power   supply, 1.62 to 1.98 V
vss     inout      ground  ground and substrate
rfin    input      analog  carrier from a 50 ohm source, AC-coupled inside the macro
iref    input      analog  reference current, 1.0 uA sunk by the macro
lp      input      signal  range: 0 for 500 kchip/s, 1 for 200 kchip/s, decoded by one inverter
dout    output     signal  recovered chips, drives one sky130_fd_sc_hd buf_2 and 20 fF
======  =========  ======  ==================================================================

Physical
--------

The macro is 196.3 by 143.6 um (28,189 um2), drawn in sky130A up to the fifth metal, with its
origin at the lower left corner. The LEF (CLASS BLOCK) is written from the GDS by ``make layout``
into ``build/layout/haste_slicer.lef``, with each pin on its metal and every layer of the rest as
obstruction. Figures from the layout come from ``signoff run signoff/haste_slicer_macro.toml``
(DRC clean in KLayout's deck and Magic's rules, LVS match) and from the macro note in
``doc/notes/macro_layout.rst``.

======  ================  =====  ====================================
Pin     Edge              Metal  Place (um from the lower left corner)
======  ================  =====  ====================================
rfin    left              3      y = 40.54, 0.6 um wide
iref    left              4      y = 76.37, 0.3 um wide
dout    left              4      y = 114.04, 0.3 um wide
lp      bottom            3      x = 73.5, 0.3 um wide
vss     bottom, whole     5      strap 3.2 um high along the edge
vdd     top, whole        5      strap 3.2 um high along the edge
======  ================  =====  ====================================

.. figure:: haste_slicer_layout.png

   The assembled macro, 196.3 by 143.6 um: rectifier at the lower left, bias block above it, slicer
   turned over above the bias block, shaper at the left edge, threshold on the right.

Operating conditions
--------------------

===========================================  ========  ========  ========
Condition                                    Min       Typical   Max
===========================================  ========  ========  ========
Supply (V)                                   1.62      1.80      1.98
Temperature (C)                              -40       27        125
Reference current (uA)                                 1.0
Carrier frequency (MHz)                                433.92
Modulation index, (Amax-Amin)/(Amax+Amin)    9%                  30%
Carrier high level at the pin, peak (mV)     100       300       1000
Chip rate, fast range (kchip/s)                        500
Chip rate, low-power range (kchip/s)                   200
===========================================  ========  ========  ========

The carrier range of 100 to 1000 mV peak at the pin is usable under mismatch in both ranges, all
five blocks simulated from their extracted layouts:

- Zero-error range without mismatch: 100 to 1000 mV. The amplitude sweep at 100 and 1000 mV at
  the four corners in both ranges, with the clock recovery co-simulated, gave every frame with
  no chip error, no recovered-chip error and no short pulse (``make amplitude-sweep
  AMPLITUDES="100 1000"``, doc/amplitude_sweep.rst). The least overdrive was 3.40 mV (fast) and
  3.49 mV (low-power) at 100 mV, both at fast_hot, and 27.9 and 26.5 mV at 1000 mV, both at
  slow_cold. The sweep's amplitudes between them have not been run on the folded first stage;
  CI runs 200 and 300 mV in the fast range and 300 mV in the low-power range at every corner.
- Usable range under mismatch: 100 to 1000 mV. A carrier is usable when each of 10 fixed
  mismatch seeds at the corner of least overdrive meets the 300 mV frame's own rows (no chip
  error, the full count of chips, a pulse-width error of at most 15%, at most one short pulse)
  and the co-simulated clock recovery loses no chip, in both ranges. ``make least-amplitude``
  at fast_hot found 100 mV usable at every seed in both ranges: the seeds' worst pulse-width
  error was 5.75% (fast) and 6.22% (low-power), their least overdrive 3.40 and 3.49 mV, with no
  error, no short pulse and no lost recovered chip (doc/least_amplitude.rst). ``make
  greatest-amplitude`` at slow_cold found 1000 mV usable at every seed in both ranges: worst
  pulse-width error 4.98% and 4.04%, least overdrive 25.7 and 24.4 mV
  (doc/greatest_amplitude.rst). Neither edge of the usable range was reached, so the range may
  reach beyond 100 and 1000 mV; it is stated only as far as it was run.

The least overdrive is env less thr, which the slicer's offset does not move. At 100 mV its
3.4 mV is less than three offset sigmas (3 x 1.37 = 4.1 mV) plus half the hysteresis (about
0.8 mV), so the usable range at 100 mV rests on the 10 seeds that were run, not on a 3-sigma
margin. The 9 mV budget of the 300 mV rows for three offset sigmas held at every corner at
300 mV (CI) and 1000 mV (the sweep), not at 200 mV (8.0 mV at hot_rc_high, CI) or 100 mV. The
pulse-width figures of this datasheet hold at 300 mV.

Electrical characteristics
--------------------------

Min and max are taken over the four locked corners: typical (tt, 1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C, R and C high), fast_hot (ff, 1.98 V, 125 C, R and C low) and hot_rc_high (ff,
1.62 V, 125 C, R and C high). Transistor figures come from the whole macro with all five blocks
simulated from their extracted layouts and the top-level wire loads of benches/macro_wires.inc,
which come from the extraction of the assembled macro, unless a line names another view.

The values in this table come from CI, ``signoff run`` on each configuration through
``.ci/run`` on a clean clone of commit 486a813, with every block simulated from its extracted
layout (the whole-macro configuration) or the assembled macro extracted whole (the macro's
configuration, where a line says so). Each line names its bench; the model lines come from the
model bench in the same run, whose transistor half is the whole circuit with the blocks
extracted. The CI run on commit 83c1ac5, before the bias's layout script was restructured (its
GDS unchanged by XOR) and the frame measurement's reader replaced, printed the same figures.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Min
     - Typical
     - Max
     - Bench in CI
   * - Chip errors, fast range, 9% index, 300 mV, 32 chips
     -
     - 0
     - 0
     - frame_fast_9
   * - Chip errors, low-power range, 9% index, 300 mV, 16 chips
     -
     - 0
     - 0
     - frame_lp_9
   * - Chip errors, fast range, 30% index, 300 mV, at typical
     -
     - 0
     -
     - frame_fast_30
   * - Chip errors, fast range, 9%, 200 mV and 1 V
     -
     - 0
     - 0
     - frame_fast_9_200mv, frame_fast_9_1000mv
   * - Chip errors of the assembled macro's frame, fast range, 9%, 300 mV, 16 chips
     -
     - 0
     - 0
     - macro_frame_fast_9, macro extracted whole
   * - Recovered-chip errors of the co-simulated clock recovery, both ranges
     -
     - 0
     - 0
     - frame_fast_9, frame_lp_9
   * - Chip errors in 1000-chip PRBS frames, 9 to 30%, both ranges, offset at 0 and at plus and minus 3 sigma
     -
     - 0
     - 0
     - model
   * - Supply power, fast range (uW)
     - 19.89
     - 23.12
     - 26.60
     - frame_fast_9
   * - Supply power, low-power range (uW)
     - 11.58
     - 13.11
     - 15.05
     - frame_lp_9
   * - Supply power of the assembled macro, fast range (uW)
     - 19.91
     - 23.13
     - 26.62
     - macro_frame_fast_9, macro extracted whole
   * - Idle supply current, fast and low-power range (uA)
     - 13.14 and 7.22
     - 13.74 and 7.48
     - 14.19 and 7.61
     - bias_currents
   * - Slicer offset sigma, 30 fixed-seed mismatch samples (mV)
     -
     - 1.37
     -
     - slicer_offset at typical
   * - Hysteresis, fast range (mV, with about 0.2 mV of ramp lag)
     - 1.34
     - 1.39
     - 1.61
     - slicer_hysteresis
   * - Hysteresis, low-power range (mV, with about 0.3 mV of ramp lag)
     - 1.63
     - 1.64
     - 2.01
     - slicer_hysteresis
   * - Least overdrive, fast range, 9%, 300 mV (mV)
     - 12.20
     - 14.08
     - 14.08
     - frame_fast_9
   * - Least overdrive, low-power range, 9%, 300 mV (mV)
     - 11.93
     - 14.17
     - 14.17
     - frame_lp_9
   * - Least overdrive, fast range, 9%, 200 mV and 1 V (mV)
     - 8.01 and 27.89
     - 9.01 and 48.13
     - 9.01 and 48.13
     - frame_fast_9_200mv, frame_fast_9_1000mv
   * - Pulse-width error, fast range, 9%, 300 mV (% of a chip)
     - 1.59
     - 1.78
     - 2.65
     - frame_fast_9
   * - Pulse-width error, low-power range, 9%, 300 mV (% of a chip)
     - 0.96
     - 1.11
     - 1.52
     - frame_lp_9
   * - Pulse-width error, fast range, 9%, 1 V (% of a chip)
     - 3.60
     - 4.15
     - 5.48
     - frame_fast_9_1000mv
   * - Pulse-width error, fast range, 30%, 300 mV, at typical (% of a chip)
     -
     - 3.47
     -
     - frame_fast_30
   * - Short pulses (under a quarter chip) in a frame
     -
     - 0
     - 0
     - every frame above
   * - Kick of one decision onto env less thr (mV)
     - 0.045
     - 0.088
     - 0.088
     - kick_step, macro extracted whole
   * - Envelope step to dout, rising, 9% at 300 mV after the preamble (ns)
     - 63.4
     - 66.5
     - 70.9
     - model bench, transistors
   * - Envelope step to dout, falling (ns)
     - 83.6
     - 87.6
     - 117.9
     - model bench, transistors
   * - Slicer delay at 10 mV overdrive, fast range, slower edge (ns)
     - 56.1
     - 56.1
     - 59.1
     - slicer_delay
   * - Slicer delay at 10 mV overdrive, low-power range, slower edge (ns)
     - 150.1
     - 156.1
     - 168.1
     - slicer_delay
   * - Fast averager time constant (us)
     - 6.88
     - 8.26
     - 11.37
     - threshold_tc
   * - Low-power averager time constant (us)
     - 17.37
     - 20.90
     - 28.87
     - threshold_tc
   * - Envelope step at 9%, 300 mV (mV)
     - 41.41
     - 42.28
     - 42.75
     - rectifier_op
   * - Envelope step at 9%, 200 mV, at 1.62 and 1.98 V (mV)
     - 25.45
     - 26.43 and 26.77
     - 27.47
     - rectifier_op
   * - Envelope step at 9%, 1 V, at 1.62 and 1.98 V (mV)
     - 98.75
     - 131.24 and 143.56
     - 146.27
     - rectifier_op
   * - Slicer pair Vds at the envelope's high level, 1 V carrier, at 1.62 to 1.98 V (mV)
     - 398
     - 494 to 810
     - 832
     - rectifier_op
   * - Slicer input-referred noise, 500 Hz to the slicer's bandwidth (uV rms), an estimate from .noise
     - 124.3
     - 124.3
     - 133.6
     - slicer_noise
   * - Model against transistors, envelope-step-to-data delay, worse edge
     - 3.2%
     - 5.0%
     - 8.3%
     - model
   * - Area of the drawn slicer, bias, threshold, rectifier and shaper (um2)
     -
     - 1,610; 1,047; 12,670; 4,458; 32.1
     -
     - layout
   * - Area of the assembled macro (um2)
     -
     - 28,189
     -
     - layout

The noise figure is an estimate from a .noise run at the rest operating point with the offset
nulled, since ngspice's devices are silent in transient and a carrier has no dc operating point.
Six times the worst figure, 0.80 mV, is small beside the least overdrive.

Curves
------

.. figure:: frame_slow_cold.png

   frame_fast_9 at slow_cold: the carrier's envelope at the pin, env, thr and dout over the last
   preamble chips and the first counted chips (``make plots``, all five blocks extracted).

.. figure:: slicer_delay.png

   Delay from a sharp input step past the trip point to dout, fast range, typical, against the
   overdrive, with the model's law t0 + k / overdrive fitted at 10 and 30 mV (``make plots``,
   extracted slicer). Below 10 mV the circuit is faster than the law, so the model errs on the
   slow side there.

.. figure:: amplitude_sweep.png

   Chip errors and least overdrive of frame_fast_9's frame against the carrier's high level at the
   pin, at each locked corner, recorded at 100 and 1000 mV only (``make amplitude-sweep
   AMPLITUDES="100 1000"``, all five blocks extracted).

.. figure:: slicer_layout.png

   The drawn slicer, 1,610 um2.

.. figure:: threshold_layout.png

   The drawn threshold, 12,670 um2.

.. figure:: bias_layout.png

   The drawn bias, 1,047 um2.

.. figure:: shaper_layout.png

   The drawn shaper, 31.9 um2.

.. figure:: rectifier_layout.png

   The drawn rectifier, 4,458 um2.

Model
-----

``model/haste_slicer.sv`` is a real-number model of the macro for chip-level simulation in
Icarus, with the same pins and a real input for the carrier's envelope at rfin. Its parameters are
fitted at each corner by the model bench, and their values are tabled in doc/model.rst with its
agreement and its PRBS frames.

Clock recovery
--------------

``rtl/haste_cdr.sv`` recovers the chips and the Manchester bits from dout with a 4 MHz system
clock. It is a separate digital block for the kit's standard cells, hardened by the stock
OpenROAD flow in ``flow/``, and is not part of the analog macro's layout.

==========  =========  ================================================================
Port        Direction  Function
==========  =========  ================================================================
clk         input      system clock, 4 MHz: 8 samples a fast chip; the low-power range
                       samples on every other clock, 10 samples a chip
rst_n       input      asynchronous reset, released on the clock
lp          input      range, as the macro's pin; taken at the next accepted edge
din         input      the macro's dout, asynchronous
chip        output     the recovered chip
chip_valid  output     one-clock strobe at each chip's decision
data        output     the Manchester-decoded bit, 1 for a 10 pair and 0 for 01
data_valid  output     one-clock strobe with each bit
locked      output     high from three edge spacings inside their windows until a code
                       error or the loss of edges
code_error  output     one-clock strobe on an edge spacing outside 0.5 to 2.5 chips,
                       too short at an accepted edge or with no edge by 2.5 chips
==========  =========  ================================================================

din passes a two-flop synchroniser and a deglitcher that accepts a new level once it holds in
2 of the last 3 samples (fast range) or 3 of the last 5 (low-power range), so that a glitch of
an eighth of a chip never passes. The chip phase counts in eighths of a sample; a trim learned
from the accepted edges takes the rate offset off once a chip, and once locked each accepted edge
moves the phase by half its error. An accepted edge's spacing is the number of chip middles
crossed since the last one: under 1.5 chips is one chip, 1.5 to 2.5 two, and anything outside
0.5 to 2.5 chips is a code error (at 8 samples a chip 4 to 11 and 12 to 19 samples, at 10
samples 5 to 14 and 15 to 24). The chip is the majority of the last five samples at the
decision, spanning the chip from 2 to 7 of 8 samples (3 to 8 of 10) on average. Bits pair from
the first two-chip run, whether or not lock is up.

Three registers run on the free-running clock. Two of the kit's clock gates
(sky130_fd_sc_hd__dlclkp_1, in ``rtl/haste_cdr_clock_gate.sv``) clock the other 37: the sample
clock, on every clock in the fast range and every other clock in the low-power range (18
registers), and the event clock, at accepted edges, decisions, lost edges and the clock after a
strobe (19 registers). There is one clock tree and no divided clock (design note "Clock recovery
at its budget").

======================================  ==================  ==================  =======================================================================
Figure                                  Fast                Low-power           Run, view
======================================  ==================  ==================  =======================================================================
power at typical, own frame's activity  9.52 uW             5.59 uW             cdr_flow, routed netlist
  clock tree, gates and clock nets      1.90 uW             1.39 uW             cdr_flow, routed netlist
  registers                             5.10 uW             2.78 uW             cdr_flow, routed netlist
  logic                                 2.52 uW             1.42 uW             cdr_flow, routed netlist
registers on the free-running clock     3                   3                   RTL, routed netlist
registers clocked at every clock        21                  3                   RTL, routed netlist
area of cells                           2,816 um2                               cdr_flow, routed layout
worst slack at slow, 5% derate          0.688 ns                                cdr_flow, routed layout
worst slack at fast, 5% derate          0.132 ns                                cdr_flow, routed layout
lock after the carrier turns on, 9%     12.5 to 13.0 chips  12.5 to 12.9 chips  cdr_bench, RTL around the model at its default parameters, near typical
lock after the carrier turns on, 30%    6.6 to 9.0 chips    6.5 to 8.8 chips    cdr_bench, RTL around the model at its default parameters, near typical
======================================  ==================  ==================  =======================================================================

Lock waits for dout's first edges, which come once the averager has charged after the carrier
turns on, so lock comes later at the corners with a slower averager, hot_rc_high the latest
(the averager time constants under Electrical characteristics).

The power comes from ``signoff sim signoff/haste_slicer.toml cdr_flow --corner typical``: the
routed netlist (the flow's ``6_final.v`` on the kit's cell models) runs in Icarus inside the bench
of cdr_bench on one 1000-chip frame at 9% of each range, with no failure, and OpenSTA reads each
frame's own activity with the routed parasitics at tt_025C_1v80, with every pin annotated. Its
default activities would give 33.8 uW. The rows are at most 10 uW fast, 6 uW low-power and
3,000 um2. The architecture's 5 uW is not met: in the fast range the sample clock runs at every
clock.

The self-checking bench (``tclsh rtl/cdr_bench.tcl``, the RTL in Icarus around the real-number
model at its default parameters) runs 1000-chip PRBS frames after the carrier-off chip and the
20-chip preamble: 9 and 30% index in both ranges at the nominal chip rate and 5% either side,
with and without 15% pulse-width error (rising dout edges late by 15% of a chip), glitches of an
eighth of a chip in every seventh counted chip, and seeded edge jitter of up to 10% of a chip on
each edge on top of 15% pulse-width error at each rate. ``signoff sim signoff/haste_slicer.toml
cdr_bench --corner typical`` compared 38,000 chips and bits in the 38 cases of that budget with no
failure, and lock held through every glitch frame. Eight stress frames beyond it are counted
apart: glitches on top of 5% rate offset and 15% pulse-width error (no failure in either range),
and jitter of 15% of a chip (no failure in three, 13, 7 and 10 failures in the fast frames at 95
and 105% of the rate and the low-power frame at 95%). The reset test (``tclsh
rtl/cdr_reset.tcl``) found no output unknown after reset from an unknown state. These figures
come from the RTL around the model, not from transistors.

In the whole circuit, frame_fast_9 and frame_lp_9 run the RTL through ngspice's d_cosim with
Icarus on the transistor dout, on a clock 0.3% off 4 MHz. The recovered chips matched the 32 and
16 sent counted chips with no error at every corner (CI on ba0516f, five blocks extracted, RTL
co-simulated), and the model bench's RTL, run on each of its 1000-chip frames with each corner's
fitted parameters, lost no chip at any corner (model_cdr_prbs_errors 0). The planted slip, the
vote one sample earlier, gave 260 failures in cdr_bench in the same run's faults phase. The stock OpenROAD flow (``flow/``) routed the block with no
violation; its tree is built on clk alone with clkbuf_1, and the two gates drive their registers
directly (design note "Clock recovery through the stock flow").
