Design review
=============

The architecture was reviewed before any circuit was drawn, and reviewed again by reading the plan against the specification. Each finding below was worked as a concrete case at its worst corner. The table gives the failing case, how much it matters, what was changed, and the test or run that now covers it. No limit of the specification was eased by any of the fixes.

Every figure in this document comes from the schematic, with junction areas on every device and estimated wire loads, from the full ``signoff run signoff/haste_slicer.toml`` unless another run is named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At slow_cold (ss, 1.62 V, -40 C) a follower in the substrate carries about 0.2 V of body effect. The replica stack then needs a gate of 1.7 to 2.0 V, the prect source leaves saturation, the rest level follows vdd and the slicer tail is left with under 50 mV.
     - blocks the 9% frame rows at slow_cold
     - The follower and its replica sit in isolated p-wells with the body tied to the source. The gate bias is the replica on a diode NMOS and a poly drop. The follower and replica are 32/0.15 devices, whose low gate-source voltage keeps the replica's PMOS source 0.23 V from vdd at slow_cold.
     - rows follower_gate_headroom, slicer_tail_headroom and slicer_pair_headroom (rectifier_op) at every corner, and the frame rows at slow_cold. The operating points are tabled below.
   * - DR2
     - An offset target that counts only the input pair misses the load. A load of the pair's size adds 1.9 to 2.6 mV at the input and the total reaches 2.5 to 3.4 mV.
     - blocks slicer_offset_sigma
     - The budget is the root-sum-square of pair, load and second stage. The pair has 32 um2 a side and the load 32 um2 a side. The second review (DR9) moved the load into moderate inversion, so the hand budget below uses the load's real gm ratio.
     - slicer_offset_sigma over 30 fixed-seed samples, beside the hand budget below
   * - DR3
     - The least overdrive (droop at the end of a two-chip run plus preamble residue) is 7.6 to 8.9 mV at the threshold extremes, against a 3 sigma offset of 6 to 9 mV. Frames in CI run without mismatch, so the loss would not show there.
     - erodes margin in silicon
     - Offset sigma held near 1.5 mV (1.63 mV measured). The least-overdrive budget is stated with the residue.
     - make mismatch-frames, with frame_fast_9 and frame_lp_9 at slow_cold, fast_hot and hot_rc_high and 10 seeds each, tabled in Mismatch frames, and the least-overdrive rows in CI
   * - DR4
     - Scaling the rectifier currents with the range moves the rest level by up to 0.25 V, and with lp toggled 1 us before a frame 6.9 mV of threshold error is left at the first two-chip run. An all-ones PRBS start repeats the preamble and hides the acquisition limit.
     - erodes margin
     - The follower sink and replica stay at 1 uA in both ranges. Only the slicer tail and second-stage sink are switched, at their gates since DR17. The PRBS7 starts from the all-ones state, so its first bit is 0 and the first counted chip ends a two-chip low run.
     - bias_unit_current rows (bias_currents) in both ranges, the frame tests first_counted_chip_ends_a_low_run and preamble_is_1010 in tests/run.tcl, and make range-toggle at slow_cold and hot_rc_high in both directions, tabled in Range toggle
   * - DR5
     - A model fault that makes the threshold capacitor a tenth of its area leaves a threshold that never crosses the envelope, and a noiseless model with a fixed offset still reads 0 errors.
     - planted fault not caught
     - The model fault makes the capacitor ten times its area, which leaves about 90 mV of error after the preamble, and model frames start with the carrier off.
     - the fault entry tests/faults/threshold_fast_plates_x10.patch (twenty rows of fast plate units in the drawn threshold, rebuilt by make layout), failing model_prbs_errors. At typical the model bench then fits 78.3 us and counts 12000 errors.
   * - DR6
     - A fixed slicer delay fitted at 10 mV (about 120 ns) disagrees with the 17 to 34 mV seen in a whole-circuit step by 50 to 145%.
     - blocks model_delay_agreement
     - The model delay is t0 + k / overdrive, fitted at two overdrives. slicer_delay prints both overdrives in both ranges and both edge directions at every corner.
     - model_delay_agreement at each corner: 6.85/3.03/7.11/11.55% at typical, slow_cold, fast_hot and hot_rc_high, after the decay law of the model was given its tail (design note "Model decay law").
   * - DR7
     - res_high_po rises with temperature, so the threshold extremes lie at res and cap low at -40 C (-27%) and res and cap high at 125 C (+35%), which no locked corner reaches. At +35% the preamble is 3.7 time constants long and leaves about 5.3 mV.
     - minor
     - Both extremes are stated. The averager time-constant rows hold 8 us and 20 us within that spread at the locked corners (6.82 to 9.77 us and 16.7 to 24.0 us).
     - threshold_tau_fast and threshold_tau_lp at the first three corners, their own rows at hot_rc_high (DR15), the corner cold_rc_low in the threshold's own configuration, and make crossings, tabled in Crossings
   * - DR8
     - No frame bench had been timed. The CI budget assumed at least 150 carrier cycles per CPU-second.
     - risk to CI landing
     - A low-power frame at slow_cold was timed on a rough first circuit before the rest was built. The times are tabled below.
     - the CPU times below and the wall time of CI
   * - DR9
     - At slow_cold with a 300 mV carrier the envelope's high level lifts the pair's sources by about 0.12 V above the tail budget's case. A PMOS load in strong inversion needs about 1.35 V of source-gate voltage there, which leaves the pair in triode, so load and second-stage mismatch reach the input almost undivided. The plan budgeted the tail and the follower gate only.
     - blocks the frame rows at slow_cold and slicer_offset_sigma
     - An upper common-mode row was added (pair Vds at least 100 mV at the 300 mV high level). The load is four 8/1 units a side in moderate inversion, and the rest level was set between the tail and the pair limits. The pair reads 185 mV at slow_cold.
     - slicer_pair_headroom (rectifier_op) at every corner

   * - DR10
     - No frame printed its margin. Read from the saved frame waveforms, the least 20 ns mean of env less thr on each chip's side, over the middle half of a counted chip, was about 12 mV at 9% and 300 mV and 6 mV at 200 mV at fast_hot, against a 3 sigma offset of 4.9 mV. A change that halved it would have passed every frame row.
     - margin unguarded
     - The frame measurement prints least_overdrive_mv and the chip where it falls, with known-answer tests (a doubled overdrive, a flipped sign, the worst chip in both orders, a 5 ns dip under the 20 ns mean, a missing env or thr column). The README sets the figure beside the offset.
     - rows fast_9pct_least_overdrive and lp_9pct_least_overdrive at every corner, the overdrive tests in tests/run.tcl, the mismatch frames
   * - DR11
     - rectifier_op took 200 ps steps on a 2.3 ns carrier. At 50 ps the 200 mV envelope step at fast_hot read 24.97 mV against its own 25 mV row, so the row was met only by the step error.
     - own row met by step error
     - rectifier_op takes 50 ps steps. The input capacitor is 3.3 pF in four 20 um units, so the gate's own capacitance costs less of the carrier, and the step reads 25.33 mV at fast_hot.
     - envelope_step_200mv at 50 ps at every corner
   * - DR12
     - A copy of the corner table in each drawn block's configuration could drift from the whole macro's.
     - minor
     - The corners stand in their own locked file, included by the locked limits and by the slicer's and the threshold's configurations.
     - the lock check of each configuration
   * - DR13
     - A 5 mV bound on the least overdrive passes a margin halved from 12 to 6 mV, and an offset sigma of 2.5 mV, which the specification allows, then leaves a 3 sigma unit on the wrong side.
     - margin unguarded
     - The least-overdrive rows hold 9 mV, three times the specification's offset sigma limit. slicer_offset is sampled at the same corners as the mismatch frames.
     - the least-overdrive rows; make mismatch-frames
   * - DR14
     - The kit's MIM generator draws at most 30 by 30 um and cuts a larger plate with only a message. Twenty 100 um resistor segments do not fit under a 44 um plate.
     - LVS fails or tau far off
     - Each averager is 52 segments of 37.8 um in one row under its plates, which are four 21.1 um units (fast) and eight 24.26 um units (low-power). The schematic holds the same units and segments. The layout script stops on any generator message and reads back every drawn size.
     - lvs of the threshold, threshold_tau rows on the extracted threshold
   * - DR15
     - The ff corner narrows the poly, so with res and cap high at 125 C the averagers reach 11.3 and 27.8 us, outside the own rows, and outside the spread assumed in DR7.
     - own rows missed at a crossing
     - The locked corner hot_rc_high (ff, 1.62 V, 125 C, res and cap high). The first three corners keep the old time-constant rows, and hot_rc_high has rows derived from the preamble residue (design note "Averager time constant at hot_rc_high").
     - every row at hot_rc_high in CI
   * - DR16
     - At hot_rc_high the 40 us preamble is 3.5 time constants and leaves about 6 mV of the carrier-on step, so the first counted chips keep the least overdrive. No locked corner, mismatch frame or range-toggle run reached that case.
     - thinnest margin untested
     - hot_rc_high is a locked corner, and the mismatch frames and range-toggle runs include it.
     - frame rows and least_overdrive at hot_rc_high; the recorded runs
   * - DR17
     - With the least overdrive printed, frame_lp_9 at hot_rc_high read 8.6 mV against 10.4 mV in the fast range. In the low-power range the switched slicer units had floating sources, which kicked nbias by 21 to 25 mV at each output edge. The kick reached the follower's gate through prect and the replica, and env drifted by several millivolts within each chip.
     - low-power margin under its row
     - The switched units are turned off at their gates, through the slicer's own line nsw, and their sources sit on vss (design note "Bias line kicked by the slicer's switched units").
     - lp_9pct_least_overdrive at every corner
   * - DR18
     - The slicer's output reached its own input. With a steady 300 mV carrier and the inverting input moved 20 mV either side of env, each sout edge kicked the tail gates on the shared nbias, the kick reached the follower's gate through prect and the replica, and env settled 2.2 to 3.3 mV lower while sout was high (feedback_step on that circuit). The step opposed each decision, and fast frames showed bursts of short dout pulses while the threshold settled (5 at typical in frame_fast_9).
     - margin lost, chatter into the next stage
     - The slicer's gate line nslc is a mirror branch of its own, and nbias and prect are decoupled where they enter the rectifier (design note "Slicer output reaching the envelope").
     - feedback_step at every corner, under a tenth of the least-overdrive bound; the short-pulse rows of every frame, at most one pulse shorter than a quarter chip over the whole frame
   * - DR19
     - The least carrier was stated from a sweep without mismatch, where the least overdrive at 100 mV is about one offset sigma. The greatest, 500 mV, leaves the slicer pair under its 100 mV headroom at slow_cold.
     - datasheet overstates the input range
     - The least amplitude stated is the one at which frame_fast_9's frame has zero errors in each of 10 fixed mismatch seeds at the corner of least overdrive. The sweep's figures without mismatch stay, labelled so.
     - make least-amplitude, tabled in Amplitude sweep; slicer_pair_headroom at 300 mV
   * - DR20
     - The threshold settles late, so a fast frame gives settled edges only 6 to 8 chips before its first two-chip run, and a low-power frame 6 to 10. Clock recovery that needs 8 preamble chips to lock misses its anchor, and a logic bench with no corners runs the model at its default parameters.
     - clock recovery fails at slow_cold and hot_rc_high
     - The clock recovery locks after three edge spacings in their windows and pairs bits from the first two-chip run whether or not locked. The per-corner model bench runs the RTL on each of its 1000-chip frames with the fitted parameters.
     - cdr_fast_errors and cdr_lp_errors on frame_fast_9 and frame_lp_9 with the RTL co-simulated at every corner, and model_cdr_prbs_errors on the model bench
   * - DR21
     - A phase correction of one sample an edge cannot follow a 5% rate offset in the low-power range, where 20 samples a chip drift one sample a chip against 0.5 to 0.75 edges a chip, and 15% pulse-width error biases rising and falling edges apart.
     - chips lost at 5% offset
     - Each accepted edge moves the phase by half its measured error, and the chip period is trained on the edge spacings, so that a rate offset leaves no standing error (design note "Clock recovery phase loop").
     - cdr_bench at 5% either side with 15% pulse-width error in both ranges
   * - DR22
     - A glitch makes two edges 1 to 3 samples apart, which shift the phase counter, break the spacing window and drop lock until the next preamble. A vote of three adjacent samples is outvoted by a 625 ns low-power glitch.
     - lock lost on one glitch
     - A deglitcher ahead of the edge detector accepts a level held in 2 of the last 3 samples (fast) or 4 of the last 7 (low-power), which no glitch of an eighth of a chip reaches, and the vote spans half a chip.
     - glitch cases in cdr_bench with locked held high; the same glitches on top of 5% rate offset and 15% pulse-width error are a stress case counted apart, which the fast range missed by 7 chips in 1000. Since the budget redesign the low-power range samples 10 times a chip and takes 3 of the last 5 samples, and the vote is the last five samples at the decision; both stress cases have no failure (``signoff sim signoff/haste_slicer.toml cdr_bench --corner typical``)
   * - DR23
     - Drawing the rectifier adds gate and env parasitics to the thinnest own row, the 200 mV envelope step (25.07 mV at fast_hot against 25 mV). The schematic put rfin on the input capacitor's first (top) plate where the plan puts it on the bottom plate, and the top level's estimated wire capacitors are ideal elements that LVS refuses.
     - row missed after drawing, LVS mismatch
     - The hold capacitor is doubled with a doubled sink, which gives 25.54 mV at fast_hot and 1.62 V, and 25.44 mV with 10 fF more on the gate and 50 fF more on env (design note "Envelope step at fast_hot"). The input capacitor is written gate first. The top level's wire loads are an include of the decks, benches/macro_wires.inc, with values from the assembled macro's extraction (tools/wire_caps.tcl), and the macro's own frame runs on its whole extraction.
     - envelope_step_200mv at both supplies in CI, the rectifier's own configuration, LVS of the rectifier and the assembled macro, the macro's frame rows
   * - DR24
     - CI's make check took 1,536 s on 8 cores before this work. Block configurations, the macro's frame and the logic would take it to about 45 minutes against the 30 minute aim.
     - CI over its aim
     - The configurations run side by side, and the macro's own frame is short (the preamble and 16 counted chips).
     - CI's wall time in the README

Whole macro and clock recovery
------------------------------

The landed macro was reviewed again as netlists, extractions and the saved frame waveforms of a clean-clone CI run, with all five blocks extracted and the clock recovery co-simulated from its RTL. The routed clock recovery was also run once at gate level in Icarus on a bench frame of each range, with its power read by OpenSTA from that activity, and the plan's sections on the input range up to 1 V and on the clock recovery at its budget were reviewed by reading. These findings are rules for the work that follows. The status column says whether the fix and its coverage exist in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR25
     - At fast_hot the mean of env less thr in frame_fast_9 stays within about 4 mV of zero from 16.0 to 18.0 us, where the settling threshold first crosses the envelope's low level, and dout makes pulses of 157 ns and 101 ns there. Each decision kicks thr back through the gate-drain overlap of the thr-side pair units onto the first stage's output o1, which swings from rail to rail (about 4.3 fF, and 0.94 fF of wiring inside the slicer). In the assembled macro the thr wire also crosses the slicer over o1 (1.24 fF) and over the tail (1.88 fF), and the macro's frame has 11 pulses. A kick bound of a tenth of the least overdrive (about 1 mV) is too loose, because chatter sets in within about 20% of today's kick of 1 to 2 mV (design note "Short pulses at the first threshold crossing, fast_hot").
     - chatter into the clock recovery, two rows pending
     - A first stage whose pair drains barely move near balance (the folded cascode of the range plan), no env or thr wire over a node that swings, and a hysteresis of about 1 mV, half of which is counted against the least overdrive.
     - kick_step on the extraction of the assembled macro, at most 0.3 mV at every corner, listing each coupling into env and thr in fF with its aggressor's swing; the short-pulse rows of every frame
     - built: kick_step 0.045 to 0.088 mV at the four corners on the macro's extraction, no short pulse in frame_fast_9 at four corners or in the macro's frame
   * - DR26
     - At slow_cold env reaches 1.20, 1.38 and 1.59 V under carriers of 500, 700 and 1000 mV, and the pair keeps 43, 8 and 2 mV of Vds. From 700 mV at 1.62 V every chip is lost. The plain NMOS pair accepts a common-mode range of about 0.4 V there, while the envelope spans 0.84 V between 100 mV and 1 V.
     - the strongest signals are lost
     - A folded-cascode first stage, whose pair drains sit one saturation voltage below vdd.
     - frame_fast_9_1000mv at every corner, and the pair's Vds at 1 V in rectifier_op at every corner
     - built: pair Vds 398 to 767 mV at 1 V, frame_fast_9_1000mv without error at every corner
   * - DR27
     - With the fold current a quarter of a 5 uA tail and one more branch for the new PMOS line, the fast range takes (11.53 + 3.0) x 1.8 = 26.2 uW and the low-power range 14.0 uW against its 15 uW limit, and the assembled macro reaches 29.6 uW at fast_hot against its 30 uW row.
     - budgets and a row missed
     - The fold is sized inside today's current, for example a 4 uA tail with 1 uA of fold current in the fast range and 1 uA with 0.25 uA in the low-power range. The new line's reference is switched by lp, and the cascode gates are biased from a resistor in it. The power budget is written as a sum of branches.
     - fast_power and lp_power at typical against design targets of 24 uW and 13.5 uW, the assembled macro's power at fast_hot against 28 uW, and slicer_delay_10mv with the smaller tail
     - built: 22.4 uW fast and 12.9 uW low-power at typical, 26.6 uW for the macro at fast_hot, delay at 10 mV 56 to 59 ns
   * - DR28
     - The clock recovery's power by default activities (166 uW) says nothing about the block. From the bench's own activity on the routed block at gate level it is 31.7 uW in the fast range and 29.9 uW in the low-power range: 11.8 uW of clock tree (nine clkbuf_16 for 57 registers), 10.4 to 10.6 uW of registers and 7.6 to 9.2 uW of logic (102 half and 33 full adders). A register of the kit costs about 41 fJ a clock, or 0.16 uW at 4 MHz, so 5 uW feeds at most 13 to 20 free-running registers, and gating only the period, history and outputs leaves about 29. An activity file over the whole bench would be 71% low-power frames and would understate the fast range.
     - budget out of reach as planned
     - A clock tree sized for its load, the edge spacing counted by the phase counter's wrap, constant windows, and registers gated through one clock-gate wrapper. Each range's power is taken from the activity of that range's own frame, and OpenSTA's annotated share is printed, with less than 100% failing.
     - cdr_gate (the routed netlist in Icarus with no failure, writing the activity), and cdr_flow's power rows, at most 10 uW fast and 6 uW low-power from each range's own activity; the 5 uW budget stays pending
     - built, with the 5 uW budget open: cdr_flow runs the routed netlist at gate level on one frame of each range and reads each frame's activity (gate_failures 0, every pin annotated, row cdr_gate_failures). With two clock gates, three registers on the free-running clock, the spacing counted by the phase's middle crossings, constant windows, a 7-bit phase with a 5-bit trim, and the tree built on clk alone with clkbuf_1, it takes 9.52 uW fast and 5.59 uW low-power at typical (from 31.64 and 29.85 uW) on 2,816 um2 (from 6,585), rows cdr_power_fast, cdr_power_lp and cdr_area (``signoff sim signoff/haste_slicer.toml cdr_flow --corner typical``, design note "Clock recovery at its budget"). The 5 uW budget stays on the pending list: in the fast range 21 registers take every clock
   * - DR29
     - A divided clock in the low-power range breaks the windows. At 10 samples a chip a spacing of one chip counts 8 to 13 samples and two chips 17 to 23, so windows written for 20 samples raise code errors everywhere. Registers on a clock taken from a register's output are not timed by the one-clock SDC, and switching clocks on lp makes a runt pulse that Icarus at zero delay cannot show.
     - cdr_lp_errors would fail, and logic goes untimed
     - One clock and one tree. The low-power counters advance on every other clock through the clock gate's enable, the windows at 10 samples a chip are 7 to 13 and 14 to 26, and the deglitcher's hold is derived again.
     - cdr_bench in both ranges, and cdr_flow's slacks with every register on clk
     - built: the low-power range samples on every other clock through the sample gate's enable, one clock and one tree; its windows at 10 samples a chip are 5 to 14 and 15 to 24 (the Manchester split of DR33 rather than the 7 to 13 and 14 to 26 written here), and its deglitcher takes 3 of the last 5 samples, as a glitch of an eighth of a chip reaches 2. cdr_bench's low-power cases have no failure and cdr_flow's slacks, every register clocked from clk through the kit's gates, are 0.688 ns at slow and 0.132 ns at fast
   * - DR30
     - The least amplitude is stated on chip errors alone. At 100 mV and slow_cold no mismatch seed of ten had an error, but six had a pulse-width error of 15.4 to 33.7%, beyond the clock recovery's 30% window, and two seeds at fast_hot had 7 and 9 short pulses.
     - the datasheet overstates the usable range
     - The least and greatest usable amplitudes are those at which every seed meets the rows of the 300 mV frame (no error, a pulse-width error of at most 15%, at most one short pulse) and the co-simulated clock recovery loses no chip, in both ranges.
     - make least-amplitude and a run at the greatest amplitude, 10 seeds each in both ranges, with every failure recorded
     - covered: make least-amplitude at fast_hot and make greatest-amplitude at slow_cold, 10 seeds in both ranges with the clock recovery co-simulated, found every seed usable at 100 mV (worst pulse-width error 5.75% fast, 6.22% low-power) and at 1000 mV (4.98% and 4.04%), doc/least_amplitude.rst and doc/greatest_amplitude.rst
   * - DR31
     - CI's make check took 2,430 to 2,511 s on a clean clone on 8 cores. The spec phase of the macro's configuration took 1,940 s, and its faults phase 558 s after it, because the top-level fault reruns frame_fast_30 (554 s of analysis). The co-simulated logic about doubled the analysis time of its frames (frame_fast_9 about 740 s against 360 s for the 200 mV frame without it, frame_lp_9 about 1,160 s), some 3,800 of the roughly 15,700 CPU seconds of CI, so CI is bound by its total CPU and running configurations side by side cannot bring it to 30 minutes.
     - CI over its aim
     - ngspice's own counts at typical show that the logic costs almost nothing by itself. Its XSPICE devices make ngspice lower trtol from 7 to 1 for the whole circuit, and the frames then took 16% more points and rejected about one step in four. The frames with the logic keep trtol at 7, which cuts their iterations by a third (design note "Co-simulated frames over the run-time limit"). The top-level fault stays on frame_fast_30 at typical alone: the model bench would catch it too, but it reruns at four corners for about four times the CPU of that one frame.
     - each frame's counts and analysis time at typical, in that design note; the clean-clone CI run on commit 486a813: make check 2,513 s, 270 CPU-minutes, spec phase 1,936 s, faults phase 542 s, with the frame measurement in linear time (design note "Frame measurement slower than the frame it measures", which had cost 206 s a low-power frame and 64 s a fast frame with the logic in the run on 83c1ac5)
     - open: over the 30-minute and 200 CPU-minute aims, on the pending list as ci_time; the frames' analysis alone is 182 CPU-minutes under full load. The clean-clone CI run on ba0516f took 2,493 s and 269 CPU-minutes
   * - DR32
     - The LEF's pins carry no DIRECTION and no USE, so vdd and vss are not marked POWER and GROUND, which an integrating flow's power-grid step looks for. The vss strap runs along the whole bottom edge on fifth metal, as the datasheet says, but the LEF's vss pin covers it only from x = 80.09 um to the right edge, and a router sees 41% of it as obstruction.
     - the macro is harder to place
     - Port classes and uses on the pin labels, and each pin's whole strap as its port, so that the LEF carries them. The datasheet's pin table is checked against the LEF.
     - signoff's lef check, and a test of the project that compares the datasheet's pin table with build/layout/haste_slicer.lef
     - built: directions, uses and whole straps in the LEF, tests/lef_pins.test
   * - DR33
     - The spacing windows of the clock recovery (one or two chips, each within 30%) leave no room for edge jitter on top of the pulse-width error. A synthetic dout with seeded jitter in Icarus loses chips in the fast range at 15% pulse-width error with 8% of a chip of jitter on each edge, and at 10% with 12%. A short high chip of 15% pulse-width error with each edge 8% late spans 0.69 chip, under the 0.7 window. cdr_bench has no jitter.
     - a chip slip loses the packet
     - Windows split where Manchester splits (one chip below 1.5 chips, two from 1.5 to 2.5, code errors outside 0.5 to 2.5), derived at each range's samples a chip, and seeded edge jitter in cdr_bench of up to 10% of a chip on each edge, together with 5% rate offset and 15% pulse-width error.
     - jitter cases of cdr_bench in both ranges
     - covered: the spacing is the number of chip middles crossed since the last accepted edge, one chip under 1.5 chips, two from 1.5 to 2.5, code errors outside 0.5 to 2.5 (4 to 11 and 12 to 19 samples fast, 5 to 14 and 15 to 24 low-power). cdr_bench's 12 jitter cases (up to 10% of a chip on each edge, seeded, with 15% pulse-width error at 95, 100 and 105% of the rate, 9 and 30%, both ranges) have no failure; the former RTL failed all 12 (6 to 171 failures a case). Six stress cases at 15% jitter are counted apart: three have 13, 7 and 10 failures (``signoff sim signoff/haste_slicer.toml cdr_bench --corner typical``, design note "Clock recovery at its budget")
   * - DR34
     - Placed by the kit's stock flow (sky130hd) on a top of the macro beside the clock recovery, the macro cannot be reached by the power grid. vdd and vss match none of the platform's connection patterns (PDN-0231). Connected by hand, the macro's grid has no crossing, because its fifth-metal straps run parallel to the grid's fifth metal, and fourth and fifth metal are obstructed across the macro (PDN-0232, PDN-0233). A trial LEF with vertical fourth-metal supply straps marked POWER and GROUND and no powered fifth metal did connect. Global routing then failed with 11 overflows at zero capacity inside the macro, at the iref pin (a 17.4 um strip) and at the lp pin (50.3 um).
     - the macro can't be placed and powered with the stock flow
     - Vertical fourth-metal supply straps across the macro with no fifth metal inside it, supply names that the platform connects (or the connection lines in the datasheet), and signal pins as short stubs at the boundary.
     - macro_flow, the stock flow on an integration top, with power-grid errors, unconnected supply pins, route violations and DRC count all 0
     - open: not built, on the pending list as macro_flow
   * - DR35
     - The datasheet gave the carrier level without saying peak, and the lock rows without their conditions. Read as rms, 1000 mV is 1414 mV peak.
     - misleads an integrator
     - peak named; lock rows tied to the model's defaults
     - datasheet
     - built

Recorded cases
--------------

The crossing, mismatch and range-toggle runs are recorded outside CI (Crossings, Mismatch frames, Range toggle), and every row of them was met. Each case below failed or came within 20% of its bound. The crossing figures come from the final circuit with the slicer and threshold extracted, and the first two cases also from the first run on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Row and case
     - Figure against bound
     - Fix or reason for no change
   * - envelope_step_200mv at ff, 125 C, 1.62 V, res and cap low
     - 24.69 mV on the first circuit, missed; 25.07 mV now, against at least 25
     - The input capacitor went from 2 pF to 3.3 pF (DR11). The row is held at 1.62 V and 1.98 V at every corner in CI, which covers this crossing. It is the design's thinnest own row, and the step is limited by the follower's slope factor at 125 C (design note "Envelope step at fast_hot").
   * - threshold_tau_lp at ss, -40 C, 1.62 V, res and cap low
     - 14.46 us on the first schematic, missed; 15.13 us now, against 14.6 to 27
     - The low-power plates were resized to centre the averager between this crossing and hot_rc_high, and the crossing is the corner cold_rc_low of the threshold's own configuration in CI (design note "Averager time constant at hot_rc_high").
   * - threshold_tau_fast and threshold_tau_lp at tt, res and cap high, and at ss, -40 C, res and cap low
     - 10.62 us and 26.62 us against 10.8 us and 27 us; 6.12 us against 5.84 us
     - No change. These rows are the first three corners' budget, and the kit's spread is wider than it (DR15). The frames at hot_rc_high, where the averagers are slower still, keep 9.98 mV and 11.57 mV of least overdrive.
   * - envelope_step_300mv at the four crossings
     - 39.41 to 41.45 mV against at least 38
     - No change. The step at 300 mV sets the least overdrive of the 9% frames, whose own rows hold 9 mV.
   * - slicer_tail_headroom at ff, 125 C, 1.62 V, at ss, -40 C, and at tt, res and cap low
     - 110.2, 114.9 and 119 mV against at least 100
     - No change. The low supply and the low envelope rest level of these cases are the tail budget's worst, and the margin holds at both ends.
   * - hold_decay_slew at tt, res and cap high
     - 0.858 V/us against at least 0.8
     - No change. The hold capacitor is high there and the sink current is not, as at hot_rc_high (0.84 V/us in CI).
   * - least overdrive of frame_toggle_to_fast at hot_rc_high (lp falls 1 us before the carrier turns on)
     - 9.78 mV at the first counted chip, against the 9 mV of the frame rows; 0 errors
     - No change. The fast frame at hot_rc_high keeps 9.98 mV without the toggle, so the toggle costs 0.2 mV, and the rest is the preamble residue of DR16. The low-power direction keeps 11.23 mV there.
   * - least overdrive of frame_fast_9 at hot_rc_high under mismatch, 10 seeds
     - 9.91 mV at worst (seed 3), against 9 mV; 0 errors in every seed. The offset sigma there is 1.71 mV over 30 samples, so 4.8 mV remain after three sigma
     - No change. The margin is the preamble residue of DR16, and the 9 mV row holds three sigma of the largest offset that the specification allows.
   * - frame_fast_9's frame at 700 and 1000 mV at the pin (amplitude sweep, no row)
     - 32 errors of 32 at 700 mV at slow_cold and at 1000 mV at slow_cold and hot_rc_high; 0 errors from 100 to 500 mV at every corner
     - No change yet. The input range of the datasheet is 100 to 500 mV. Both failing corners have a 1.62 V supply, and the slicer's pair and tail lose their headroom under the high envelope (design note "Large carriers at 1.62 V").
   * - model_prbs_errors with the offset 3 sigma low at hot_rc_high
     - 0 errors; least overdrive 5.9 mV fast and 5.7 mV low-power at 9%
     - No change. The model frames hold three sigma of the largest recorded offset sigma on top of the preamble residue of DR16.
   * - slicer_delay_10mv at the four crossings
     - 85.0 to 90.0 ns against at most 100
     - No change. The extracted o1 node sets this delay (design note "Slicer layout").

Operating points
----------------

The rectifier bench drives the rectifier with 200 mV and 300 mV carriers at their high and 9% low levels, with the threshold block and the slicer as loads. The slicer's pair has both inputs at env, so its tail follows the envelope. The tail unit's saturation voltage is read from a unit on the same bias line. The figures come from rectifier_op in ``make check`` on the final circuit before its last change to the low-power plates, with the slicer and threshold extracted and the rectifier from its schematic, at 50 ps steps.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typical
     - slow_cold
     - fast_hot
     - hot_rc_high
     - Limit
   * - rest level of env (mV)
     - 764
     - 816
     - 703
     - 729
     - 
   * - follower gate (mV)
     - 1218
     - 1386
     - 1013
     - 1053
     - 
   * - replica PMOS source Vsd (mV)
     - 582
     - 234
     - 967
     - 567
     - at least 200
   * - env rise, 300 mV carrier (mV)
     - 207
     - 214
     - 198
     - 197
     - 
   * - tail Vds, 200 mV carrier at its low level (mV)
     - 233
     - 222
     - 250
     - 269
     - 
   * - tail unit saturation voltage (mV)
     - 97
     - 78
     - 123
     - 123
     - 
   * - tail margin above saturation (mV)
     - 136
     - 144
     - 127
     - 146
     - at least 100
   * - pair Vds, 300 mV carrier at its high level (mV)
     - 489
     - 183
     - 842
     - 463
     - at least 100
   * - env step at 9%, 300 mV (mV)
     - 41.1
     - 41.8
     - 40.0
     - 40.3
     - at least 38
   * - env step at 9%, 200 mV (mV)
     - 26.3
     - 27.0
     - 25.4
     - 25.7
     - at least 25
   * - hold-node decay slew (V/us)
     - 0.94
     - 0.86
     - 1.01
     - 0.84
     - at least 0.8

The thinnest margins are the 200 mV step at fast_hot (1.4%), which is also held at 1.62 V where it reads 25.06 mV, and the decay slew at hot_rc_high (5%), where the extracted threshold's resistor adds to the hold node. The design notes record the attempts that raised the step.

Offset budget
-------------

The kit's mismatch coefficients give a threshold-voltage sigma of 3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8. At the fast-range operating point each pair unit carries 0.625 uA with a gm of 13.2 uS and each load unit 10.7 uS (typical, operating point of one unit at that current), so the load's gm ratio is 0.81.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Area a side
     - Input-referred sigma
   * - input pair
     - 32 um2
     - 0.84 mV
   * - mirror load, times the gm ratio 0.81
     - 32 um2
     - 1.18 mV
   * - root-sum-square
     -
     - 1.45 mV
   * - slicer_offset, 30 samples at typical
     -
     - 1.63 mV

The bench figure also holds the current-factor mismatch and the second stage, which the hand budget leaves out. It meets the specification's 3 mV with 46% to spare, and lies 9% above the 1.5 mV design target.

CPU time
--------

All times are user CPU of one ngspice run with one thread, on this machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - CPU
     - Budget
   * - frame_lp_9 at slow_cold, 200 ps step limit
     - rough first circuit
     - 5 min 28 s
     - 10 min
   * - frame_fast_9 at typical
     - rough first circuit
     - 3 min 13 s
     - 5 min
   * - frame_fast_30 at typical
     - this design
     - 3 min 55 s
     - 5 min
   * - frame_fast_9 at typical, slow_cold, fast_hot
     - this design
     - 3 min 50 s, 3 min 54 s, 4 min 10 s
     - 5 min
   * - frame_fast_9_200mv at typical, slow_cold, fast_hot
     - this design
     - 3 min 51 s, 3 min 50 s, 4 min 14 s
     - 5 min
   * - frame_lp_9 at typical, slow_cold, fast_hot
     - this design
     - 6 min 46 s, 6 min 57 s, 7 min 27 s
     - 10 min

The frame times are from ``signoff sim`` of one bench at one corner, with three or four benches running at once on this 8-core machine. The whole of ``.ci/run`` on a clean clone took 11 min 30 s of wall time and 55 min 33 s of CPU on 8 cores. It was not run on a 2-core machine, where the CPU time alone suggests about 28 min or more.

The frames with the co-simulated logic keep the step control of the others, because XSPICE devices would lower trtol to 1 (DR31). At typical frame_fast_9 then took 1.61 million iterations and 328 s of analysis against 2.36 million and 440 s with trtol 1, and frame_lp_9 2.82 million and 574 s against 4.19 million and 848 s (scratch copies of the decks with ngspice's full counts, ``signoff sim`` at typical, all five blocks extracted, other simulations sharing the machine).

A 100 ps step limit doubled the time and moved the envelope by about 30 uV against 200 ps, and a relative tolerance of 3e-3 moved it by 170 uV, so the benches keep 200 ps and the default tolerance.
