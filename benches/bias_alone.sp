bias_alone: mirror unit currents of the bias block on its own, both ranges

.param lp_level=0

vsup vdd 0 {vdd}
iref vdd iref 1u

* range pin through a driver's impedance, as in the slicer testbenches
vlp lpdrv 0 {lp_level*vdd}
rlp lpdrv lp 10k

xbias iref lp nbias nslc prect lpb vdd 0 bias

* one mirror unit of each kind on the bias lines
vnu nunit 0 0.5
xn_unit nunit nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsu sunit 0 0.5
xs_unit sunit nslc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpu punit 0 {vdd/2}
xp_unit punit prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.csparam supply = {vdd}
.save i(vnu) i(vsu) i(vpu) v(lpb)

.control
let results = vector(8)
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
  meas tran nunit_i avg i(vnu) from=8u to=10u
  meas tran sunit_i avg i(vsu) from=8u to=10u
  meas tran punit_i avg i(vpu) from=8u to=10u
  meas tran lpb_v avg v(lpb) from=8u to=10u
  if nunit_i = 1 | sunit_i = 1 | punit_i = -1 | lpb_v = -1
    echo "error: no unit current at range $range"
    quit 1
  end
  let results[k] = -nunit_i * 1e6
  let results[k+1] = -sunit_i * 1e6
  let results[k+2] = punit_i * 1e6
  let results[k+3] = lpb_v
  let k = k + 4
end

let nunit_fast_ua = results[0]
let sunit_fast_ua = results[1]
let punit_fast_ua = results[2]
let lpb_fast_v = results[3]
let nunit_lp_ua = results[4]
let sunit_lp_ua = results[5]
let punit_lp_ua = results[6]
let lpb_lp_v = results[7]

* lpb is the complement of lp in each range
if lpb_fast_v < 0.9 * supply | lpb_lp_v > 0.1 * supply
  echo "error: lpb does not follow lp"
  quit 1
end

print nunit_fast_ua sunit_fast_ua punit_fast_ua nunit_lp_ua sunit_lp_ua punit_lp_ua
print lpb_fast_v lpb_lp_v
.endc
.end
