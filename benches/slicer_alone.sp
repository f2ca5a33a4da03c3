slicer_alone: slicer delay from a symmetric 10 mV input step, fast range, slicer by itself

.param cm=0.9 od=0.01

vsup vdd 0 {vdd}

* envelope and threshold, split about the common mode, each through its source resistance
vdiff diff 0 pwl(0 {-od} 1u {-od} 1.05u {od} 3u {od} 3.05u {-od})
vcm cm 0 {cm}
einp inpdrv cm diff 0 0.5
einn inndrv cm diff 0 -0.5
rinp inpdrv inp 20k
rinn inndrv inn 20k

* bias references: two tail units as a diode at 1 uA, and a folding-source unit as a
* diode at 0.5 uA over the cascode-gate drop, as the bias block makes them in the fast range
ibias vdd nbias 1u
xnd1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcas pbias pcas 0 sky130_fd_pr__res_high_po w=0.35 l=100
ipbias pcas 0 0.5u

* fast range
vlpb lpbdrv 0 pwl(0 0 100n 0 110n {vdd})
rlpb lpbdrv lpb 10k
vlp lpdrv 0 pwl(0 {vdd} 100n {vdd} 110n 0)
rlp lpdrv lp 10k

xslc inp inn out nbias pbias pcas lp lpb vdd 0 slicer

* wiring and the shaper's first input
cload out 0 5f
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.csparam half = {vdd/2}
.csparam high = {0.9*vdd}
.csparam low = {0.1*vdd}

.control
tran 1n 5u

* a failed meas keeps its old value, so each one starts from a sentinel
let rise_in = -1
let fall_out = -1
let fall_in = -1
let rise_out = -1
let settled_high = -1
let settled_low = 99
meas tran settled_high find v(out) at=0.99u
meas tran settled_low find v(out) at=2.99u
meas tran rise_in when v(diff)=0 rise=1
meas tran fall_out when v(out)=$&half fall=1 from=1u
meas tran fall_in when v(diff)=0 fall=1
meas tran rise_out when v(out)=$&half rise=1 from=3u
if settled_high < $&high | settled_low > $&low
  echo "error: out not at its rail before a step"
  quit 1
end
if rise_in < 0 | fall_out < 0 | fall_in < 0 | rise_out < 0
  echo "error: no out edge after a step"
  quit 1
end

let delay_10mv_fall_ns = (fall_out - rise_in) * 1e9
let delay_10mv_rise_ns = (rise_out - fall_in) * 1e9
let delay_10mv_ns = max(delay_10mv_fall_ns, delay_10mv_rise_ns)
print delay_10mv_ns
print delay_10mv_fall_ns delay_10mv_rise_ns
.endc
.end
