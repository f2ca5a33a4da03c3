* frame bench body: source, pins and loads around the whole macro

.include benches/macro_pins.inc
.include benches/frame_run.inc
