feedback_step: env step when the slicer output swings with the carrier steady

vsup vdd 0 {vdd}
iref vdd iref 1u
vlp lp 0 0
xbias iref lp nbias nslc pslc pcas prect lpb vdd 0 bias

* steady 300 mV carrier from 0.5 us
vamp amp 0 pwl(0 0 0.5u 0 0.55u 0.3)
.include benches/carrier_source.inc

xrect rfin env nbias prect vdd 0 rectifier

* inn follows env 20 mV above and below it at 250 kHz, so that only sout moves;
* the copy keeps env free of the bench's load
ecopy envcopy 0 env 0 1
vswing inndrv envcopy pulse(0.02 -0.02 6u 20n 20n 1.98u 4u)
rinn inndrv inn 1k
xslc env inn sout nslc pslc pcas lp lpb vdd 0 slicer
xshp sout dout vdd 0 shaper
xload dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cload dout 0 20f

.save v(env) v(dout) v(rfin)

.csparam supply = {vdd}

.control
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
alter vkcal dc = kpin
tran 5n 30.2u 0 200p

* env over the last microsecond of each half period, four periods from 14 us; dout
* must sit at its rail in every window, or the step was not made by the slicer
let high_sum = 0
let low_sum = 0
let k = 0
while k < 4
  let high_from = 15u + 4u * k
  let high_to = high_from + 1u
  let low_from = high_from + 2u
  let low_to = low_from + 1u
  let env_high = -1
  let env_low = -1
  let dout_high = -1
  let dout_low = -1
  meas tran env_high avg v(env) from=$&high_from to=$&high_to
  meas tran env_low avg v(env) from=$&low_from to=$&low_to
  meas tran dout_high avg v(dout) from=$&high_from to=$&high_to
  meas tran dout_low avg v(dout) from=$&low_from to=$&low_to
  if env_high < 0 | env_low < 0 | dout_high < 0 | dout_low < 0
    echo "error: a window was not measured"
    quit 1
  end
  if dout_high < 0.9 * supply | dout_low > 0.1 * supply
    echo "error: dout did not follow the input swing"
    quit 1
  end
  let high_sum = high_sum + env_high
  let low_sum = low_sum + env_low
  let k = k + 1
end
let step_signed_mv = (high_sum - low_sum) / 4 * 1000
let feedback_step_mv = abs(step_signed_mv)
print step_signed_mv feedback_step_mv
.endc
.end
