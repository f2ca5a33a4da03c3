* frame run: carrier source, the transient and the saved waveform for the post script
.include benches/carrier_source.inc

.csparam tstop_frame = {tstop_frame}
.save v(rfin) v(dout) i(vsup) v(xdut.env) v(xdut.thr)

.control
set wr_singlescale
set wr_vecnames
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
print kpin
alter vkcal dc = kpin
* 1 ns output steps resolve edges to 0.05% of a fast chip
tran 1n $&tstop_frame 0 200p
let qvdd = integ(-i(vsup))
linearize v(dout) qvdd v(xdut.env) v(xdut.thr)
wrdata frame.dat v(dout) qvdd v(xdut.env) v(xdut.thr)
* analysis time of the one thread, for the design review's cpu table
rusage time
.endc
