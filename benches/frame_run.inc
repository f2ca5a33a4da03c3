* frame run: carrier source, the clock recovery, the transient and the saved waveform for the
* post script
.include benches/carrier_source.inc
.include benches/cdr_cosim.inc

.csparam tstop_frame = {tstop_frame}
.save v(rfin) v(dout) i(vsup) v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid) v(cdr_locked)

.control
set wr_singlescale
set wr_vecnames
* the co-simulated logic runs only in the first analysis of an ngspice process, so the
* transient takes a fixed correction for the 50 ohm divider at the pin, and an ac run after it
* checks that the pin carried the stated amplitude within 0.1%
let kcal = 1.0004
alter vkcal dc = kcal
* 1 ns output steps resolve edges to 0.05% of a fast chip
tran 1n $&tstop_frame 0 200p
let qvdd = integ(-i(vsup))
linearize v(dout) qvdd v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid)
wrdata frame.dat v(dout) qvdd v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid)
* analysis time of the one thread, for the design review's cpu table
rusage time
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
print kpin
if abs(kpin / const.kcal - 1) > 1e-3
  echo "error: the ac run gives a pin correction of $&kpin, away from the one the transient used"
  quit 1
end
.endc
