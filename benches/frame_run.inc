* frame run: carrier source, its correction from an ac run, the transient and the saved
* waveform for the post script
.include benches/carrier_source.inc
.csparam frame_logic = 0

.control
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
print kpin
alter vkcal dc = kpin
.endc

.include benches/frame_tran.inc
