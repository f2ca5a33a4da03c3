rectifier_alone: envelope step at env for a 9% index at 200 mV, rectifier by itself

vsup vdd 0 {vdd}

* bias references: 1 uA into two sink units for nbias, 1 uA out of two replica
* source units for prect, so that the block's mirrors run at their macro currents
ibias vdd nbias 1u
xnd1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
iprect prect 0 1u
xpd1 prect prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 prect prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 200 mV carrier, then its 9% low level
vamp amp 0 pwl(0 0 1.5u 0 1.505u 0.2 4.0u 0.2 4.05u 0.166972 6.5u 0.166972)
.include benches/carrier_source.inc

xrect rfin env nbias prect vdd 0 rectifier

* the slicer's inp and the threshold's env input, drawn, read 0.18 pF together at 1 MHz
* in a small-signal run at typical with the slicer decided
cload env 0 180f

.save v(rfin) v(env)

.control
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
alter vkcal dc = kpin
* 50 ps steps, as rectifier_op takes them
tran 5n 6.5u 0 50p
meas tran env_rest_v avg v(env) from=1.0u to=1.45u
meas tran env_200_v avg v(env) from=3.5u to=4.0u
meas tran env_200_low_v avg v(env) from=6.0u to=6.5u
let step_200_mv = (env_200_v - env_200_low_v) * 1000
print step_200_mv
.endc
.end
