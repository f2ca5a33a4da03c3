# amplitude sweep: 200 and 1000 mV at typical and slow_cold, 1000 mV losing every chip at slow_cold

set clean {errors 0 chips 32 pwe_pct 2.2 least_overdrive_mv 7.6 least_overdrive_chip 1 short_pulses 0 power_uw 20.5 cdr_errors 0 cdr_chips 32}
set fake::figures [dict create \
    "frame_fast_9_200mv * nominal" $clean \
    "frame_fast_9_1000mv typical nominal" [dict replace $clean least_overdrive_mv 45.2 pwe_pct 9.1] \
    "frame_fast_9_1000mv slow_cold nominal" [dict replace $clean errors 32 least_overdrive_mv 25.1 pwe_pct 100.0]]
set fake::rows [dict create \
    "frame_fast_9_1000mv slow_cold" {
        {fast_9pct_1000mv_errors {missed on the schematic} {32 chips (at most 0)}}}]
