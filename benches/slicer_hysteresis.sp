slicer_hysteresis: trip points of the slicer on a slow input ramp up and down, and its first-stage operating point, both ranges

.param lp_level=0
* 10 uV/us each way: the ramp moves about 0.1 mV within the slicer's delay near its trip point
vdiff diff 0 pwl(0 -3m 20u -3m 620u 3m 640u 3m 1240u -3m)
.include benches/slicer_common.inc
.save v(diff) v(dout) v(xslc.da) v(xslc.tail) v(xslc.ca) v(vdd)

.control
let results = vector(10)
let k = 0
foreach range 0 1
  alterparam lp_level = $range
  reset
  tran 100n 1240u 0 100n

  * a failed meas keeps its old value, so each one starts from a sentinel
  let up = 1
  let down = 1
  let fold_vsd = -1
  meas tran up find v(diff) when v(dout)=$&half rise=1 from=20u
  meas tran down find v(diff) when v(dout)=$&half fall=1 from=640u
  if up = 1 | down = 1
    echo "error: no trip point at range $range"
    quit 1
  end

  * first-stage operating point with the input settled at -3 mV
  let fold = v(vdd) - v(xslc.da)
  let pair = v(xslc.da) - v(xslc.tail)
  let cascode = v(xslc.da) - v(xslc.ca)
  meas tran fold_vsd find fold at=19u
  meas tran pair_vds find pair at=19u
  meas tran cascode_vsd find cascode at=19u
  let results[k] = (up - down) * 1000
  let results[k+1] = (up + down) * 500
  let results[k+2] = fold_vsd * 1000
  let results[k+3] = pair_vds * 1000
  let results[k+4] = cascode_vsd * 1000
  let k = k + 5
end

let hysteresis_fast_mv = results[0]
let centre_fast_mv = results[1]
let fold_vsd_fast_mv = results[2]
let pair_vds_fast_mv = results[3]
let cascode_vsd_fast_mv = results[4]
let hysteresis_lp_mv = results[5]
let centre_lp_mv = results[6]
let fold_vsd_lp_mv = results[7]
let pair_vds_lp_mv = results[8]
let cascode_vsd_lp_mv = results[9]
print hysteresis_fast_mv hysteresis_lp_mv centre_fast_mv centre_lp_mv
print fold_vsd_fast_mv pair_vds_fast_mv cascode_vsd_fast_mv
print fold_vsd_lp_mv pair_vds_lp_mv cascode_vsd_lp_mv
.endc
.end
