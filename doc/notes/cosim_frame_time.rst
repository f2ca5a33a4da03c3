Co-simulated frames over the run-time limit
===========================================

Once the clock recovery was co-simulated in frame_fast_9 and frame_lp_9, CI stopped frame_lp_9 at signoff's 30-minute limit for one run, and its rows got no figure and failed. CI runs the configurations side by side on 8 cores, so a run's wall time lies well above its analysis time. In the clean-clone CI run after the fix below, frame_lp_9 took about 1,160 s of analysis, and frame_fast_9 about 740 s against 360 s for frame_fast_9_200mv, which has no logic.

Cause
-----

With any XSPICE device in the circuit (the adc and dac bridges and d_cosim), ngspice lowers the transient tolerance trtol from its default of 7 to 1 for the whole circuit and prints "Reducing trtol to 1 for xspice 'A' devices". The local truncation error of the analog circuit then governs the step wherever it is tighter than the 200 ps limit, so the frame takes shorter steps and rejects about one step in four. The logic itself costs almost nothing. The counts below are from 20 us of frame_fast_9 at typical, each a scratch copy of the deck run by ``signoff sim`` with ``rusage all``, with all five blocks extracted.

.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted points
     - Rejected points
     - Iterations
   * - as committed: clock, reset, bridges and d_cosim
     - 116,719
     - 33,116
     - 422,534
   * - bridges and d_cosim, no dac bridge
     - 116,707
     - 33,104
     - 422,493
   * - adc bridge only, no d_cosim
     - 116,707
     - 33,104
     - 422,493
   * - clock and reset sources only, no XSPICE device
     - 101,046
     - 0
     - 289,358
   * - as committed, with trtol kept at 7
     - 101,054
     - 0
     - 289,463

A pulse clock with 2 ns edges adds about 1% to the points, and d_cosim, the bridges' 1 ns delays and the code model's irreversible setting change nothing measurable.

Fix
---

The two frames with the logic got an hour (``minutes = 60`` on frame_fast_9 and frame_lp_9), and frame_lp_9 then ran to its end in CI. The frames with the logic now set the control variable ``xtrtol`` to 7 before their transient (``benches/frame_run_cdr.inc``), so that they keep the step control of every other frame, and ngspice prints "Override trtol to 7 for xspice 'A' devices" instead. The whole frames at typical, each as a scratch copy with ``rusage all``, all five blocks extracted:

.. list-table::
   :header-rows: 1

   * - Frame at typical
     - Accepted points
     - Rejected points
     - Iterations
     - Analysis time
   * - frame_fast_9 with trtol 1
     - 636,223
     - 191,761
     - 2,364,848
     - 440 s
   * - frame_fast_9 with trtol 7
     - 545,793
     - 39
     - 1,605,199
     - 328 s
   * - frame_fast_9 without the logic
     - 540,332
     - 42
     - 1,590,412
     - 260 s
   * - frame_lp_9 with trtol 1
     - 1,116,755
     - 334,276
     - 4,185,334
     - 848 s
   * - frame_lp_9 with trtol 7
     - 959,712
     - 30
     - 2,821,486
     - 574 s
   * - frame_lp_9 without the logic
     - 950,231
     - 28
     - 2,796,173
     - 474 s

The analysis times were taken while other simulations shared the machine, so they are less exact than the counts. Run as pairs at the same time, frame_fast_9 took 434 s with trtol 1 against 302 s with trtol 7, and 324 s with trtol 7 against 284 s without the logic. The remaining 14% is the event-driven work at each step, which the counts don't show. With trtol 7 the frame with the logic gives the figures of the same frame without it. frame_fast_9 reads a least overdrive of 12.852 mV against 12.858 mV without the logic and 12.663 mV with trtol 1, and a pulse-width error of 2.437% against 2.425% and 2.400%. frame_lp_9 reads 13.773 mV against 13.766 mV without the logic and 13.686 mV with trtol 1. The recovered chips have no error. At fast_hot, frame_fast_9 itself (``signoff sim signoff/haste_slicer.toml frame_fast_9 --corner fast_hot``) reads a pulse-width error of 1.351%, a least overdrive of 12.438 mV, 2 short pulses (the pending row of the design note "Short pulses at the first threshold crossing, fast_hot") and no error in the recovered chips, where the last CI run read 1.35%, 12.22 mV and 2 with trtol 1.
