# amplitude sweep: 300 and 1000 mV at typical and slow_cold in both ranges; at slow_cold the fast
# frame at 1000 mV loses every chip and the low-power one has two short pulses

set fast {errors 0 chips 32 pwe_pct 2.4 short_pulses 0 cdr_errors 0 cdr_chips 32 least_overdrive_mv 12.3 least_overdrive_chip 1}
set lp {errors 0 chips 16 pwe_pct 3.1 short_pulses 0 cdr_errors 0 cdr_chips 16 least_overdrive_mv 13.7 least_overdrive_chip 2}
set fake::figures [dict create \
    "frame_fast_9 * nominal" $fast \
    "frame_lp_9 * nominal" $lp \
    "frame_fast_9_cdr_1000mv typical nominal" [dict replace $fast least_overdrive_mv 45.2 pwe_pct 9.1] \
    "frame_fast_9_cdr_1000mv slow_cold nominal" [dict replace $fast errors 32 cdr_errors 32 least_overdrive_mv 25.1 pwe_pct 100.0] \
    "frame_lp_9_cdr_1000mv typical nominal" [dict replace $lp least_overdrive_mv 44.0] \
    "frame_lp_9_cdr_1000mv slow_cold nominal" [dict replace $lp short_pulses 2 least_overdrive_mv 8.2]]
set fake::rows [dict create \
    frame_fast_9 {{fast_9pct_errors {met on the schematic} {0 chips (at most 0)}}}]
