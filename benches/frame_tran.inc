* frame transient and the waveform for the post script, with or without the logic's columns
.csparam tstop_frame = {tstop_frame}
.save v(rfin) v(dout) i(vsup) v(xdut.env) v(xdut.thr)

.control
set wr_singlescale
set wr_vecnames
* 1 ns output steps resolve edges to 0.05% of a fast chip
tran 1n $&tstop_frame 0 200p
let qvdd = integ(-i(vsup))
* a control variable can't carry the vector list, because ngspice reads $name in an included
* file as a comment, so the two lists stand apart
if const.frame_logic
  linearize v(dout) qvdd v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid)
  wrdata frame.dat v(dout) qvdd v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid)
else
  linearize v(dout) qvdd v(xdut.env) v(xdut.thr)
  wrdata frame.dat v(dout) qvdd v(xdut.env) v(xdut.thr)
end
* analysis time of the one thread, for the design review's cpu table
rusage time
.endc
