* slicer trip point at the envelope's common mode, then the delay to sout and the shaper's delay
* to dout, for steps of two overdrives past the trip point, both edges and both ranges

.param lp_level=0 od=0.01 trip=0
vdiff diff 0 dc 0 pwl(0 {trip-od} 1u {trip-od} 1.001u {trip+od} 4u {trip+od} 4.001u {trip-od})
.include benches/slicer_common.inc

.control
* loop vectors live in the const plot, which every analysis sees
let times = vector(16)
let k = 0
let trip = 1
dc vdiff -0.01 0.01 0.00001
meas dc trip when v(dout)=$&half cross=1
let offset_v = trip
if abs(offset_v) > 0.009
  echo "error: no trip point inside the sweep"
  quit 1
end
print offset_v
alterparam trip = $&offset_v

* sout, then dout, after each input edge at 1.0005 us (rising) and 4.0005 us (falling)
foreach range 0 1
  foreach overdrive 0.01 0.03
    alterparam lp_level = $range
    alterparam od = $overdrive
    reset
    tran 0.2n 7u
    let sout_rise = -1
    let dout_rise = -1
    let sout_fall = -1
    let dout_fall = -1
    meas tran sout_rise when v(sout)=$&half cross=1 from=1u
    meas tran dout_rise when v(dout)=$&half rise=1 from=1u
    meas tran sout_fall when v(sout)=$&half cross=1 from=4u
    meas tran dout_fall when v(dout)=$&half fall=1 from=4u
    if sout_rise < 0 | dout_rise < 0 | sout_fall < 0 | dout_fall < 0
      echo "error: no output edge at range $range, overdrive $overdrive"
      quit 1
    end
    let times[k] = (sout_rise - 1.0005e-6) * 1e9
    let times[k+1] = (dout_rise - sout_rise) * 1e9
    let times[k+2] = (sout_fall - 4.0005e-6) * 1e9
    let times[k+3] = (dout_fall - sout_fall) * 1e9
    let k = k + 4
  end
end

* names: range, overdrive, edge of the decision (rise: env above thr), then the stage
let fast_10_rise_slicer_ns = times[0]
let fast_10_rise_shaper_ns = times[1]
let fast_10_fall_slicer_ns = times[2]
let fast_10_fall_shaper_ns = times[3]
let fast_30_rise_slicer_ns = times[4]
let fast_30_rise_shaper_ns = times[5]
let fast_30_fall_slicer_ns = times[6]
let fast_30_fall_shaper_ns = times[7]
let lp_10_rise_slicer_ns = times[8]
let lp_10_rise_shaper_ns = times[9]
let lp_10_fall_slicer_ns = times[10]
let lp_10_fall_shaper_ns = times[11]
let lp_30_rise_slicer_ns = times[12]
let lp_30_rise_shaper_ns = times[13]
let lp_30_fall_slicer_ns = times[14]
let lp_30_fall_shaper_ns = times[15]
print fast_10_rise_slicer_ns fast_10_rise_shaper_ns fast_10_fall_slicer_ns fast_10_fall_shaper_ns
print fast_30_rise_slicer_ns fast_30_rise_shaper_ns fast_30_fall_slicer_ns fast_30_fall_shaper_ns
print lp_10_rise_slicer_ns lp_10_rise_shaper_ns lp_10_fall_slicer_ns lp_10_fall_shaper_ns
print lp_30_rise_slicer_ns lp_30_rise_shaper_ns lp_30_fall_slicer_ns lp_30_fall_shaper_ns
.endc
