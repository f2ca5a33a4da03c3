Frame measurement slower than the frame it measures
===================================================

The frame measurement (``benches/frame_post.tcl``) read its waveform through
``frame::read_wrdata``, which grew each column by copying it: every row rebuilt the whole column
with ``concat``, and a reference to the time column, held to check that time increases, kept
Tcl from appending in place. Reading was therefore quadratic in the rows. In the recorded
amplitude sweep of 100 and 1000 mV (``make amplitude-sweep AMPLITUDES="100 1000" JOBS=8``), the
measurement of each fast-range frame with the clock recovery's columns (108,000 rows) took about
700 s, longer than the frame's own analysis, and that of each low-power frame (190,000 rows)
ran for over half an hour. The clean-clone CI run of the folded first stage, whose reader
predates the merged one, already spent 206 s on each low-power frame's measurement and 64 s on
each fast frame's with the logic, against 2 to 4 s for the frames without the logic's columns.

Cause
-----

A column copied at each row, ``lset columns $i [concat [lindex $columns $i] ...]``, and a
shared reference (``set times [lindex $columns 0]``) that forces the copy even where Tcl could
append in place.

Fix
---

Each column is its own list, appended in place with ``lappend``, and the last time is kept as
a number. The checks are unchanged: a missing file or column, a row of the wrong width, a field
that is no number and a time that does not increase each fail. On the low-power frame at 100 mV
of the same sweep the measurement now takes under 5 s. On the CI run's own waveforms
(frame_lp_9 at typical, frame_fast_9 at hot_rc_high, frame_fast_9_1000mv at slow_cold, and
kick_step at typical) it prints figures identical to that run's, line for line.
