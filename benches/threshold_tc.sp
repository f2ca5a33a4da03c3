threshold_tc: averager time constants and selector on-resistance in both ranges

vsup vdd 0 {vdd}
iref vdd iref 1u
vlp lpdrv 0 0
rlp lpdrv lp 10k
xbias iref lp nbias nslc pslc pcas prect lpb vdd 0 bias

* envelope step of a 300 mV carrier turning on, from the follower's impedance
venv envdrv 0 dc 0.70 pwl(0 0.70 10u 0.70 10.05u 0.90)
renv envdrv env 40k

xthr env thr lp lpb vdd 0 threshold
* slicer as the load, second input held at the step's top
vref ref 0 0.90
xslc ref thr sout nslc pslc pcas lp lpb vdd 0 slicer

* selector test current, off in the transient
itest 0 thr dc 0

.csparam supply = {vdd}
.save v(env) v(thr) v(xthr.tfast) v(xthr.tlp)

.control
let ron = vector(4)
* selector drop at 10 nA, both ranges, at both ends of the envelope's range
alter itest dc = 1e-8
alter vlp dc = 0
alter venv dc = 0.70
op
let ron[0] = (v(thr) - v(xthr.tfast)) / 1e-8 / 1000
alter venv dc = 1.00
op
let ron[1] = (v(thr) - v(xthr.tfast)) / 1e-8 / 1000
alter vlp dc = supply
alter venv dc = 0.70
op
let ron[2] = (v(thr) - v(xthr.tlp)) / 1e-8 / 1000
alter venv dc = 1.00
op
let ron[3] = (v(thr) - v(xthr.tlp)) / 1e-8 / 1000
let ron_fast_kohm = ron[0]
let ron_fast_high_kohm = ron[1]
let ron_lp_kohm = ron[2]
let ron_lp_high_kohm = ron[3]
let ron_worst_kohm = vecmax(ron)
print ron_fast_kohm ron_fast_high_kohm ron_lp_kohm ron_lp_high_kohm ron_worst_kohm

* 63% of a 0.2 V envelope step
alter itest dc = 0
alter venv dc = 0.70
alter vlp dc = 0
tran 20n 60u
let t63 = -1
meas tran t63 when v(thr)=0.8264 rise=1
if t63 < 0
  echo "error: thr never reached 63% in the fast range"
  quit 1
end
let tau_fast_us = (t63 - 10.025e-6) * 1e6
print tau_fast_us
alter vlp dc = supply
tran 50n 120u
let t63 = -1
meas tran t63 when v(thr)=0.8264 rise=1
if t63 < 0
  echo "error: thr never reached 63% in the low-power range"
  quit 1
end
let tau_lp_us = (t63 - 10.025e-6) * 1e6
print tau_lp_us
.endc
.end
