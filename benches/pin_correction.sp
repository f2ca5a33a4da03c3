pin_correction: the carrier source's fixed correction for the 50 ohm divider at rfin, against an ac run of the whole macro

.param lp_level=0
.include benches/macro_pins.inc
vamp amp 0 0.3
.include benches/carrier_source.inc
.include benches/pin_correction.inc
.save v(rfin)

.control
let fixed = kcal_fixed
ac lin 1 433.92meg 433.92meg
let kpin = 1 / mag(v(rfin))
let pin_error_pct = 100 * abs(const.fixed / kpin - 1)
print kpin pin_error_pct
.endc
.end
