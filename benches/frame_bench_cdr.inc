* frame bench body with the clock recovery: source, pins and loads around the whole macro

.include benches/macro_pins.inc
.include benches/frame_run_cdr.inc
