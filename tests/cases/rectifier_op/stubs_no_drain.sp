* the stubs with the pair drain left out, so that the pair figures cannot be measured

.model nstub nmos level=1 vto=0.5 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nstub w={w*1e-6} l={l*1e-6}
.ends

.subckt bias iref lp nbias nslc pslc pcas prect lpb vdd vss
vn nbias vss 0.6
vs nslc vss 0.6
vq pslc vss 1.2
vc pcas vss 0.9
vp prect vss 1.2
vl lpb vss 1.8
.ends

* rest 0.76 V, 200 mV at 0.89 and 0.86 V, 300 mV at 0.97 and 0.93 V, a 1 V/us decay, then 1 V at
* 1.58 and 1.44 V
.subckt rectifier rfin env nbias prect vdd vss
vb vb vss 1.3
benv env vss v = pwl(time, 0, 0.76, 1.5u, 0.76, 1.6u, 0.89, 4.0u, 0.89, 4.1u, 0.86, 6.5u, 0.86,
+ 6.6u, 0.97, 9.0u, 0.97, 9.1u, 0.93, 11.5u, 0.93, 11.67u, 0.76, 12.5u, 0.76, 12.6u, 1.58,
+ 15.0u, 1.58, 15.1u, 1.44, 17.5u, 1.44)
rin rfin vss 1meg
.ends

.subckt threshold env thr lp lpb vdd vss
rthr env thr 1k
.ends

* the pair's sources 0.6 V under inp, its inp-side drain at 1.0 V
.subckt slicer inp inn out nbias pbias pcas lp lpb vdd vss
btail tail vss v = v(inp) - 0.6
vdrain other vss 1.0
rout out vss 1meg
.ends

.subckt shaper in out vdd vss
rout out vss 1meg
.ends
