* frame bench body: source, pins and loads around the whole macro

.include cells/haste_slicer.spice

vsup vdd 0 {vdd}
iref vdd iref 1u

* range pin through a driver's impedance
vlp lpdrv 0 {lp_level*vdd}
rlp lpdrv lp 10k

* 50 ohm carrier source, amplitude in pin volts times the calibration on kcal
vkcal kcal 0 1
brf osc 0 v = v(amp) * v(kcal) * sin(2 * pi * 433.92e6 * time)
vcal osc src dc 0 ac 1
rsrc src rfin 50

xdut vdd 0 rfin iref lp dout haste_slicer

xload dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cload dout 0 20f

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
.endc
