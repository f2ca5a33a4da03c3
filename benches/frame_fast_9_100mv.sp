frame_fast_9_100mv: fast range, 9% index, 100 mV at the pin
.param lp_level=0
.include build/frames/frame_fast_9_100mv.pwl
.include benches/frame_bench.inc
.end
