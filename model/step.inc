* whole macro: the 1010 preamble at 9% and 300 mV, fast range; the last rising and falling
* steps give the envelope-step-to-data delay

.param lp_level=0
.include benches/macro_pins.inc
.include benches/carrier_source.inc
.csparam half = {vdd/2}
.save v(rfin) v(dout)

.control
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
alter vkcal dc = kpin
tran 1n $&step_stop 0 200p
let dout_rise = -1
let dout_fall = -1
meas tran dout_rise when v(dout)=$&half rise=1 from=$&rise_step
meas tran dout_fall when v(dout)=$&half fall=1 from=$&fall_step
let rise_delay_ns = -1
let fall_delay_ns = -1
if dout_rise > 0
  let rise_delay_ns = (dout_rise - rise_step) * 1e9
end
if dout_fall > 0
  let fall_delay_ns = (dout_fall - fall_step) * 1e9
end
print rise_delay_ns fall_delay_ns
rusage time
.endc
