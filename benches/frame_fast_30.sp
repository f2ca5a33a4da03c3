frame_fast_30: fast range, 30% index, 300 mV at the pin
.param lp_level=0
.include build/frames/frame_fast_30.pwl
.include benches/frame_bench.inc
.end
