* correction of the carrier source for the 50 ohm divider at rfin in the frames that run the
* clock recovery, which can't run an ac analysis before their transient
.csparam kcal_fixed = 1.0004
