frame_fast_9: fast range, 9% index, 300 mV at the pin
.param lp_level=0
.include build/frames/frame_fast_9.pwl
.include benches/frame_bench_cdr.inc
.end
