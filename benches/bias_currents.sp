bias_currents: bias branch currents and the macro's idle supply current in both ranges

.param lp_level=0
.include benches/macro_pins.inc
rrf rfin 0 50

* one mirror unit of each polarity, copied from the macro's own bias lines
vnu nunit 0 0.5
xn_unit nunit xdut.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsu sunit 0 0.5
xs_unit sunit xdut.nslc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpu punit 0 {vdd/2}
xp_unit punit xdut.prect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.csparam supply = {vdd}
.save i(vsup) i(vnu) i(vsu) i(vpu) v(dout)

.control
let results = vector(8)
let k = 0
foreach range 0 1
  alterparam lp_level = $range
  reset
  * idle current from a transient, after the averagers settle
  tran 100n 60u
  let supply_i = 1
  meas tran supply_i avg i(vsup) from=50u to=60u
  meas tran nunit_i avg i(vnu) from=50u to=60u
  meas tran punit_i avg i(vpu) from=50u to=60u
  meas tran sunit_i avg i(vsu) from=50u to=60u
  if supply_i = 1
    echo "error: no supply current at range $range"
    quit 1
  end
  * the test pfet unit draws from vdd too, so it is taken out of the idle current
  let results[k] = (-supply_i - punit_i) * 1e6
  let results[k+1] = -nunit_i * 1e6
  let results[k+2] = punit_i * 1e6
  let results[k+3] = -sunit_i * 1e6
  let k = k + 4
end
let idle_fast_ua = results[0]
let nunit_fast_ua = results[1]
let punit_fast_ua = results[2]
let sunit_fast_ua = results[3]
let idle_lp_ua = results[4]
let nunit_lp_ua = results[5]
let punit_lp_ua = results[6]
let sunit_lp_ua = results[7]
let idle_fast_uw = idle_fast_ua * supply
let idle_lp_uw = idle_lp_ua * supply
print idle_fast_ua idle_lp_ua idle_fast_uw idle_lp_uw
print nunit_fast_ua punit_fast_ua nunit_lp_ua punit_lp_ua
print sunit_fast_ua sunit_lp_ua
.endc
.end
