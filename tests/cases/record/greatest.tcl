# greatest amplitude at a named corner: at 1000 mV a fast seed loses every chip and a low-power seed
# has a chip missing from the clock recovery; both ranges are usable at 700 mV

set fast {errors 0 chips 32 pwe_pct 5.0 short_pulses 0 cdr_errors 0 cdr_chips 32 least_overdrive_mv 30.1 least_overdrive_chip 1}
set lp {errors 0 chips 16 pwe_pct 6.0 short_pulses 0 cdr_errors 0 cdr_chips 16 least_overdrive_mv 31.0 least_overdrive_chip 1}
set fake::figures [dict create \
    "frame_fast_9_cdr_1000mv slow_cold 1" [dict replace $fast errors 32 cdr_errors 32 pwe_pct 100.0] \
    "frame_fast_9_cdr_1000mv slow_cold *" $fast \
    "frame_lp_9_cdr_1000mv slow_cold 2" [dict replace $lp cdr_chips 15 cdr_errors 1] \
    "frame_lp_9_cdr_1000mv slow_cold *" $lp \
    "frame_fast_9_cdr_700mv slow_cold *" $fast \
    "frame_lp_9_cdr_700mv slow_cold *" $lp]
