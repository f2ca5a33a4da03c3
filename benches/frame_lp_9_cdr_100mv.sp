frame_lp_9_cdr_100mv: low-power range, 9% index, 100 mV at the pin, with the clock recovery
.param lp_level=1
.include build/frames/frame_lp_9_100mv.pwl
.include benches/frame_bench_cdr.inc
.end
