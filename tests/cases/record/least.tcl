# least amplitude: slow_cold has the least overdrive at 100 mV, and one of its seeds loses a chip
# there, so slow_cold steps to 150 mV; fast_hot holds at 100 mV

set clean {errors 0 chips 32 pwe_pct 4.5 least_overdrive_mv 3.1 least_overdrive_chip 3 short_pulses 0 power_uw 20.5 cdr_errors 0 cdr_chips 32}
set fake::figures [dict create \
    "frame_fast_9_100mv typical nominal" [dict replace $clean least_overdrive_mv 3.3] \
    "frame_fast_9_100mv slow_cold nominal" [dict replace $clean least_overdrive_mv 2.7] \
    "frame_fast_9_100mv slow_cold 1" $clean \
    "frame_fast_9_100mv slow_cold 2" [dict replace $clean errors 1 pwe_pct 21.25] \
    "frame_fast_9_100mv fast_hot *" [dict replace $clean least_overdrive_mv 3.0 short_pulses 2] \
    "frame_fast_9_150mv * *" [dict replace $clean least_overdrive_mv 5.2]]
set fake::rows [dict create \
    "frame_fast_9_100mv slow_cold" {
        {fast_9pct_100mv_errors_mismatch {missed on the schematic} {1 chips (at most 0)}}
        {fast_9pct_100mv_chips_mismatch {met on the schematic} {32 chips (at least 32, at most 32)}}} \
    frame_fast_9_100mv {
        {fast_9pct_100mv_errors_mismatch {met on the schematic} {0 chips (at most 0)}}
        {fast_9pct_100mv_chips_mismatch {met on the schematic} {32 chips (at least 32, at most 32)}}} \
    frame_fast_9_150mv {
        {fast_9pct_150mv_errors_mismatch {met on the schematic} {0 chips (at most 0)}}
        {fast_9pct_150mv_chips_mismatch {met on the schematic} {32 chips (at least 32, at most 32)}}}]
