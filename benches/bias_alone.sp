bias_alone: mirror unit currents of the bias block on its own, both ranges

.param lp_level=0

vsup vdd 0 {vdd}
iref vdd iref 1u

* range pin through a driver's impedance, as in the slicer testbenches
vlp lpdrv 0 {lp_level*vdd}
rlp lpdrv lp 10k

xbias iref lp nbias nslc pslc pcas prect lpb vdd 0 bias

* one mirror unit of each kind on the bias lines
vnu nunit 0 0.5
xn_unit nunit nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsu sunit 0 0.5
xs_unit sunit nslc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpu punit 0 {vdd/2}
xp_unit punit prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfu funit 0 {vdd/2}
xf_unit funit pslc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.csparam supply = {vdd}
.save i(vnu) i(vsu) i(vpu) i(vfu) v(lpb) v(pslc) v(pcas)

.control
let results = vector(12)
let k = 0
foreach range 0 1
  alterparam lp_level = $range
  reset
  tran 20n 10u

  * a failed meas keeps its old value, so each one starts from a sentinel
  let nunit_i = 1
  let sunit_i = 1
  let punit_i = -1
  let lpb_v = -1
  let funit_i = -1
  let cascode_drop = -1
  meas tran nunit_i avg i(vnu) from=8u to=10u
  meas tran sunit_i avg i(vsu) from=8u to=10u
  meas tran punit_i avg i(vpu) from=8u to=10u
  meas tran lpb_v avg v(lpb) from=8u to=10u
  meas tran funit_i avg i(vfu) from=8u to=10u
  let drop = v(pslc) - v(pcas)
  meas tran cascode_drop avg drop from=8u to=10u
  if nunit_i = 1 | sunit_i = 1 | punit_i = -1 | lpb_v = -1 | funit_i = -1 | cascode_drop = -1
    echo "error: no unit current at range $range"
    quit 1
  end
  let results[k] = -nunit_i * 1e6
  let results[k+1] = -sunit_i * 1e6
  let results[k+2] = punit_i * 1e6
  let results[k+3] = lpb_v
  let results[k+4] = funit_i * 1e6
  let results[k+5] = cascode_drop * 1000
  let k = k + 6
end

let nunit_fast_ua = results[0]
let sunit_fast_ua = results[1]
let punit_fast_ua = results[2]
let lpb_fast_v = results[3]
let funit_fast_ua = results[4]
let cascode_drop_fast_mv = results[5]
let nunit_lp_ua = results[6]
let sunit_lp_ua = results[7]
let punit_lp_ua = results[8]
let lpb_lp_v = results[9]
let funit_lp_ua = results[10]
let cascode_drop_lp_mv = results[11]
let funit_ratio = funit_fast_ua / funit_lp_ua

* lpb is the complement of lp in each range
if lpb_fast_v < 0.9 * supply | lpb_lp_v > 0.1 * supply
  echo "error: lpb does not follow lp"
  quit 1
end

print nunit_fast_ua sunit_fast_ua punit_fast_ua nunit_lp_ua sunit_lp_ua punit_lp_ua
print lpb_fast_v lpb_lp_v
print funit_fast_ua funit_lp_ua funit_ratio cascode_drop_fast_mv cascode_drop_lp_mv
.endc
.end
