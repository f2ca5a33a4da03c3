* frame run with the clock recovery: carrier source, the logic, the transient and the saved
* waveform for the post script
.include benches/carrier_source.inc
.include benches/pin_correction.inc
.include benches/cdr_cosim.inc

.csparam tstop_frame = {tstop_frame}
.save v(rfin) v(dout) i(vsup) v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid) v(cdr_locked)

.control
set wr_singlescale
set wr_vecnames
* the co-simulated logic runs only in the first analysis of an ngspice process, so the pin's
* correction for the 50 ohm divider is the fixed one that the bench pin_correction checks
alter vkcal dc = $&kcal_fixed
* 1 ns output steps resolve edges to 0.05% of a fast chip
tran 1n $&tstop_frame 0 200p
let qvdd = integ(-i(vsup))
linearize v(dout) qvdd v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid)
wrdata frame.dat v(dout) qvdd v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid)
* analysis time of the one thread, for the design review's cpu table
rusage time
.endc
