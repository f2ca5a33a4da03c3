slicer_delay: slicer delay from a symmetric input step to dout, two overdrives, both ranges

.param lp_level=0 od=0.01
vdiff diff 0 pwl(0 {-od} 1u {-od} 1.05u {od} 4u {od} 4.05u {-od})
.include benches/slicer_common.inc

.control
let delays = vector(8)
let k = 0
foreach range 0 1
  foreach overdrive 0.01 0.03
    alterparam lp_level = $range
    alterparam od = $overdrive
    reset
    tran 1n 7u

    * a failed meas keeps its old value, so each one starts from a sentinel
    let rise_in = -1
    let rise_out = -1
    let fall_in = -1
    let fall_out = -1
    meas tran rise_in when v(diff)=0 rise=1
    meas tran rise_out when v(dout)=$&half rise=1 from=1u
    meas tran fall_in when v(diff)=0 fall=1
    meas tran fall_out when v(dout)=$&half fall=1 from=4u
    if rise_in < 0 | rise_out < 0 | fall_in < 0 | fall_out < 0
      echo "error: no dout edge at range $range, overdrive $overdrive"
      quit 1
    end
    let delays[k] = (rise_out - rise_in) * 1e9
    let delays[k+1] = (fall_out - fall_in) * 1e9
    let k = k + 2
  end
end
let delay_fast_10mv_ns = delays[0]
let delay_fast_10mv_fall_ns = delays[1]
let delay_fast_30mv_ns = delays[2]
let delay_fast_30mv_fall_ns = delays[3]
let delay_lp_10mv_ns = delays[4]
let delay_lp_10mv_fall_ns = delays[5]
let delay_lp_30mv_ns = delays[6]
let delay_lp_30mv_fall_ns = delays[7]
let delay_fast_10mv_worst_ns = max(delays[0], delays[1])
print delay_fast_10mv_worst_ns
print delay_fast_10mv_ns delay_fast_10mv_fall_ns delay_fast_30mv_ns delay_fast_30mv_fall_ns
print delay_lp_10mv_ns delay_lp_10mv_fall_ns delay_lp_30mv_ns delay_lp_30mv_fall_ns
.endc
.end
