rectifier_op: envelope levels, steps, decay slew and the operating points of the rectifier and the slicer pair

vsup vdd 0 {vdd}
iref vdd iref 1u
vlp lp 0 0
xbias iref lp nbias nslc pslc pcas prect lpb vdd 0 bias

* 200 mV and 300 mV carriers, each at its high and its 9% low level, then off; the 1 V
* carrier comes after the decay, so that the decay is still taken from the 300 mV low level
vamp amp 0 pwl(0 0 1.5u 0 1.505u 0.2 4.0u 0.2 4.05u 0.166972 6.5u 0.166972 6.55u 0.3
+ 9.0u 0.3 9.05u 0.250459 11.5u 0.250459 11.505u 0 12.5u 0 12.505u 1.0 15.0u 1.0
+ 15.05u 0.834862 17.5u 0.834862)
.include benches/carrier_source.inc

xrect rfin env nbias prect vdd 0 rectifier
xthr env thr lp lpb vdd 0 threshold
* pair held at the envelope on both sides, so that its tail follows env; the
* inverting side takes a copy, so that env carries only its real load
einn envcopy 0 env 0 1
rinn envcopy inn 1k
xslc env inn sout nslc pslc pcas lp lpb vdd 0 slicer

* a tail unit on the same bias line gives the saturation voltage
vsat nsat 0 0.3
xn_sat nsat nslc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshp sout dout vdd 0 shaper

.csparam supply = {vdd}
.save v(rfin) v(env) v(xrect.vb) v(xrect.gate) v(xslc.tail) v(xslc.da) @m.xn_sat.msky130_fd_pr__nfet_01v8[vdsat]

.control
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
alter vkcal dc = kpin
* 50 ps steps: the envelope step at 200 mV moves by 0.2 mV from 200 ps to 50 ps
tran 5n 17.5u 0 50p
meas tran env_rest_v avg v(env) from=1.0u to=1.45u
meas tran env_200_v avg v(env) from=3.5u to=4.0u
meas tran env_200_low_v avg v(env) from=6.0u to=6.5u
meas tran env_300_v avg v(env) from=8.5u to=9.0u
meas tran env_300_low_v avg v(env) from=11.0u to=11.5u
meas tran gate_v avg v(xrect.vb) from=1.0u to=1.45u
meas tran tail_200_low avg v(xslc.tail) from=6.0u to=6.5u
meas tran pair_300 avg v(xslc.da) from=8.5u to=9.0u
meas tran tail_300 avg v(xslc.tail) from=8.5u to=9.0u
meas tran env_1000_v avg v(env) from=14.5u to=15.0u
meas tran env_1000_low_v avg v(env) from=17.0u to=17.5u
meas tran pair_1000 avg v(xslc.da) from=14.5u to=15.0u
meas tran tail_1000 avg v(xslc.tail) from=14.5u to=15.0u
let rise_300_mv = (env_300_v - env_rest_v) * 1000
let step_300_mv = (env_300_v - env_300_low_v) * 1000
let step_200_mv = (env_200_v - env_200_low_v) * 1000
* the replica's pmos source and the follower's gate share the node vb
let prect_vsd_mv = (supply - gate_v) * 1000
let tail_vds_200_low_mv = tail_200_low * 1000
* read where the run ended before the 1 V carrier was added, because nslc moves under it
meas tran tail_vdsat find @m.xn_sat.msky130_fd_pr__nfet_01v8[vdsat] at=12.5u
let tail_vdsat_mv = tail_vdsat * 1000
let tail_margin_mv = tail_vds_200_low_mv - tail_vdsat_mv
let pair_vds_300_mv = (pair_300 - tail_300) * 1000
let step_1000_mv = (env_1000_v - env_1000_low_v) * 1000
let pair_vds_1000_mv = (pair_1000 - tail_1000) * 1000
print gate_v rise_300_mv step_300_mv step_200_mv prect_vsd_mv tail_vds_200_low_mv tail_vdsat_mv tail_margin_mv pair_vds_300_mv
print step_1000_mv pair_vds_1000_mv

* decay after the carrier stops, over the first third of the drop, where by its
* weak-inversion slope the follower carries under a tenth of the sink current
let drop = env_300_low_v - env_rest_v
let v95 = env_rest_v + 0.95 * drop
let v65 = env_rest_v + 0.65 * drop
meas tran t95 when v(env)=$&v95 fall=last
meas tran t65 when v(env)=$&v65 fall=last
let decay_v_per_us = 0.3 * drop / (t65 - t95) / 1e6
print decay_v_per_us
.endc
.end
