frame_lp_9_cdr_500mv: low-power range, 9% index, 500 mV at the pin, with the clock recovery
.param lp_level=1
.include build/frames/frame_lp_9_500mv.pwl
.include benches/frame_bench_cdr.inc
.end
