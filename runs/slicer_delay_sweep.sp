slicer_delay_sweep: slicer and shaper delay from a sharp input step against overdrive past the trip point, fast range

.param lp_level=0 od=0.01 trip=0
vdiff diff 0 dc 0 pwl(0 {trip-od} 1u {trip-od} 1.001u {trip+od} 4u {trip+od} 4.001u {trip-od})
.include benches/slicer_common.inc

.control
let delays = vector(16)
let k = 0
let trip = 1
dc vdiff -0.01 0.01 0.00001
meas dc trip when v(dout)=$&half cross=1
let offset_v = trip
if abs(offset_v) > 0.009
  echo "error: no trip point inside the sweep"
  quit 1
end
alterparam trip = $&offset_v
foreach overdrive 0.003 0.005 0.007 0.010 0.015 0.020 0.030 0.050
  alterparam od = $overdrive
  reset
  tran 0.2n 7u
  let rise_at = -1
  let fall_at = -1
  meas tran rise_at when v(dout)=$&half rise=1 from=1u
  meas tran fall_at when v(dout)=$&half fall=1 from=4u
  if rise_at < 0 | fall_at < 0
    echo "error: no dout edge at overdrive $overdrive"
    quit 1
  end
  let delays[k] = (rise_at - 1.0005e-6) * 1e9
  let delays[k+1] = (fall_at - 4.0005e-6) * 1e9
  let k = k + 2
end
let rise_3mv_ns = delays[0]
let fall_3mv_ns = delays[1]
let rise_5mv_ns = delays[2]
let fall_5mv_ns = delays[3]
let rise_7mv_ns = delays[4]
let fall_7mv_ns = delays[5]
let rise_10mv_ns = delays[6]
let fall_10mv_ns = delays[7]
let rise_15mv_ns = delays[8]
let fall_15mv_ns = delays[9]
let rise_20mv_ns = delays[10]
let fall_20mv_ns = delays[11]
let rise_30mv_ns = delays[12]
let fall_30mv_ns = delays[13]
let rise_50mv_ns = delays[14]
let fall_50mv_ns = delays[15]
print rise_3mv_ns fall_3mv_ns rise_5mv_ns fall_5mv_ns rise_7mv_ns fall_7mv_ns rise_10mv_ns fall_10mv_ns
print rise_15mv_ns fall_15mv_ns rise_20mv_ns fall_20mv_ns rise_30mv_ns fall_30mv_ns rise_50mv_ns fall_50mv_ns
.endc
.end
