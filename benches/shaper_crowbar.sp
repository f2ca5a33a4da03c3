shaper_crowbar: shaper supply current driven by the slicer, both ranges

.param lp_level=0 od=0.02
vdiff diff 0 pwl(0 {-od} 1u {-od} 1.05u {od} 3u {od} 3.05u {-od} 5u {-od} 5.05u {od} 7u {od} 7.05u {-od})
.include benches/slicer_drive.inc

* the shaper on its own supply, so that its current is measured alone
vshp vshp 0 {vdd}
xshp sout dout vshp 0 shaper
xload dout 0 0 vdd vdd dout_buf sky130_fd_sc_hd__buf_2
cload dout 0 20f

.save v(sout) v(dout) i(vshp)

.control
let results = vector(6)
let k = 0
foreach range 0 1
  alterparam lp_level = $range
  reset
  tran 1n 9u

  * four edges in 8 us, one every 2 us
  let low = 1
  let mean = 1
  meas tran low min i(vshp) from=1u to=9u
  meas tran mean avg i(vshp) from=1u to=9u
  meas tran quiet avg i(vshp) from=2u to=2.9u
  if low = 1 | mean = 1
    echo "error: no shaper current at range $range"
    quit 1
  end
  let results[k] = -mean * 1e6
  let results[k+1] = -low * 1e6
  let results[k+2] = -quiet * 1e9
  let k = k + 3
end

* worst case of one edge a chip, in each range's chip period
let mean_fast_ua = results[0]
let peak_fast_ua = results[1]
let static_fast_na = results[2]
let mean_lp_ua = results[3] * 2 / 5
let peak_lp_ua = results[4]
let static_lp_na = results[5]
print mean_fast_ua peak_fast_ua static_fast_na mean_lp_ua peak_lp_ua static_lp_na
.endc
.end
