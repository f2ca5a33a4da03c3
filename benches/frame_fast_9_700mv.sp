frame_fast_9_700mv: fast range, 9% index, 700 mV at the pin
.param lp_level=0
.include build/frames/frame_fast_9_700mv.pwl
.include benches/frame_bench.inc
.end
