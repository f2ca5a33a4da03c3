frame_toggle_to_fast: lp lowered 1 us before the carrier turns on, then the fast range, 9% index, 300 mV at the pin
.param lp_level=1
.include build/frames/frame_fast_9.pwl

* the carrier edge starts at 1.975 us, so lp starts to fall at 0.975 us
.param lp_toggle_us=0.975
.csparam lp_from = {lp_level*vdd}
.csparam lp_to = {(1-lp_level)*vdd}
.csparam lp_toggle = {lp_toggle_us*1e-6}

* vlp of the macro pins becomes a 20 ns step; this block runs before the frame's own
.control
let wave = vector(6)
let wave[0] = 0
let wave[1] = lp_from
let wave[2] = lp_toggle
let wave[3] = lp_from
let wave[4] = lp_toggle + 20e-9
let wave[5] = lp_to
alter @vlp[pwl] = wave
.endc

.include benches/frame_bench.inc

* when lp crossed mid-rail, from the transient before it was linearized
.save v(lp)
.control
setplot tran1
let lp_mid = (lp_from + lp_to) / 2
meas tran lp_switch when v(lp)=$&lp_mid cross=1
let lp_switch_us = lp_switch * 1e6
print lp_switch_us
.endc
.end
