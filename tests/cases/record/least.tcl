# least amplitude: the fast range at slow_cold loses a seed to pulse-width error at 100 mV, the
# low-power range at fast_hot holds there, and both hold at 150 mV

set fast {errors 0 chips 32 pwe_pct 4.5 short_pulses 0 cdr_errors 0 cdr_chips 32 least_overdrive_mv 3.1 least_overdrive_chip 3}
set lp {errors 0 chips 16 pwe_pct 5.5 short_pulses 1 cdr_errors 0 cdr_chips 16 least_overdrive_mv 2.9 least_overdrive_chip 4}
set fake::figures [dict create \
    "frame_fast_9_cdr_100mv slow_cold 2" [dict replace $fast pwe_pct 21.25] \
    "frame_fast_9_cdr_100mv slow_cold *" $fast \
    "frame_lp_9_cdr_100mv fast_hot *" $lp \
    "frame_fast_9_cdr_150mv * *" [dict replace $fast least_overdrive_mv 5.2] \
    "frame_lp_9_cdr_150mv * *" [dict replace $lp least_overdrive_mv 5.0]]
