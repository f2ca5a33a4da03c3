macro_frame_fast_9: the assembled macro from its own extraction, fast range, 9% index, 300 mV, 16 counted chips
.param lp_level=0
.include build/frames/macro_frame_fast_9.pwl
* no wire loads here: the extraction of the assembled macro carries its top-level wiring
.include benches/macro_drive.inc
.include benches/frame_run.inc
.end
