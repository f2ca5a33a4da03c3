frame_lp_9: low-power range, 9% index, 300 mV at the pin
.param lp_level=1
.include build/frames/frame_lp_9.pwl
.include benches/frame_bench_cdr.inc
.end
