* rectifier under a 300 mV carrier and its 9% low level: rest, two levels, attack and decay

vsup vdd 0 {vdd}
iref vdd iref 1u
vlp lp 0 0
xbias iref lp nbias nslc pslc pcas prect lpb vdd 0 bias

* sharp steps of 9% index down at 4.0 us and up at 6.5 us; the carrier stops at 8.5 us
vamp amp 0 pwl(0 0 1.5u 0 1.505u 0.3 4.0u 0.3 4.001u 0.250459 6.5u 0.250459 6.501u 0.3
+ 8.5u 0.3 8.505u 0)
.include benches/carrier_source.inc

xrect rfin env nbias prect vdd 0 rectifier
xthr env thr lp lpb vdd 0 threshold
einn envcopy 0 env 0 1
rinn envcopy inn 1k
xslc env inn sout nslc pslc pcas lp lpb vdd 0 slicer

.save v(rfin) v(env)

.control
set wr_singlescale
set wr_vecnames
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
alter vkcal dc = kpin
tran 50p 10u 0 50p

let env_rest_v = -1
let env_high_v = -1
let env_low_v = -1
meas tran env_rest_v avg v(env) from=1.0u to=1.45u
meas tran env_high_v avg v(env) from=3.5u to=4.0u
meas tran env_low_v avg v(env) from=6.0u to=6.5u
print env_rest_v env_high_v env_low_v

* sink slew over the first third of the drop, where the follower carries under a tenth of it
let drop = env_high_v - env_rest_v
let v95 = env_rest_v + 0.95 * drop
let v65 = env_rest_v + 0.65 * drop
let t95 = -1
let t65 = -1
meas tran t95 when v(env)=$&v95 fall=last
meas tran t65 when v(env)=$&v65 fall=last
let decay_v_per_us = -1
if t95 > 0 & t65 > t95
  let decay_v_per_us = 0.3 * drop / (t65 - t95) / 1e6
end
print decay_v_per_us

* env on the 50 ps grid of the run, for the step responses; the model bench averages out the
* carrier ripple
linearize v(env)
wrdata env.dat v(env)
.endc
