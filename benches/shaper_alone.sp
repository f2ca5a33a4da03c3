shaper_alone: shaper supply current on a slow input edge each way over one 2 us chip

vsup vdd 0 {vdd}

* the shaper on its own supply, so that its current is measured alone
vshp vshp 0 {vdd}

* input ramps of 250 ns rail to rail, 200 ns from 10 to 90%. the slicer's slowest output
* edge in shaper_crowbar's drive is the falling one in the low-power range, 64 ns at
* fast_hot and 51 ns at slow_cold, so this edge is about three times slower
vin in 0 pwl(0 0 1.25u 0 1.5u {vdd} 2.25u {vdd} 2.5u 0)

xshp in dout vshp 0 shaper
xload dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cload dout 0 20f

.csparam high = {0.9*vdd}
.csparam low = {0.1*vdd}
.save v(in) v(dout) i(vshp)

.control
tran 1n 3u

* a failed meas keeps its old value, so each one starts from a sentinel
let before = -1
let between = 99
let after = -1
let mean = 1
let low_i = 1
let quiet = 1
meas tran before find v(dout) at=1.2u
meas tran between find v(dout) at=2.2u
meas tran after find v(dout) at=2.95u
meas tran mean avg i(vshp) from=1u to=3u
meas tran low_i min i(vshp) from=1u to=3u
meas tran quiet avg i(vshp) from=1.8u to=2.2u
if mean = 1 | low_i = 1 | quiet = 1
  echo "error: no shaper current"
  quit 1
end
if before < $&high | between > $&low | after < $&high
  echo "error: dout does not follow the input to the rails"
  quit 1
end

let mean_ua = -mean * 1e6
let peak_ua = -low_i * 1e6
let static_na = -quiet * 1e9
print mean_ua peak_ua static_na
.endc
.end
