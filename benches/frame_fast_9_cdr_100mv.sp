frame_fast_9_cdr_100mv: fast range, 9% index, 100 mV at the pin, with the clock recovery
.param lp_level=0
.include build/frames/frame_fast_9_100mv.pwl
.include benches/frame_bench_cdr.inc
.end
