# mismatch frames: frame_fast_9 at slow_cold with two seeds, the second short of the overdrive row

set clean {errors 0 chips 32 pwe_pct 3.6 least_overdrive_mv 11.8 least_overdrive_chip 1 short_pulses 0 power_uw 20.7 cdr_errors 0 cdr_chips 32}
set fake::figures [dict create \
    "frame_fast_9 slow_cold nominal" $clean \
    "frame_fast_9 slow_cold 1" [dict replace $clean least_overdrive_mv 10.2] \
    "frame_fast_9 slow_cold 2" [dict replace $clean least_overdrive_mv 8.4 least_overdrive_chip 5] \
    "slicer_offset slow_cold *" {offset_mv 1.2}]
set fake::rows [dict create \
    frame_fast_9 {
        {fast_9pct_errors_mismatch {met on the schematic} {0 chips (at most 0)}}
        {fast_9pct_chips_mismatch {met on the schematic} {32 chips (at least 32, at most 32)}}
        {fast_9pct_pulse_width_error_mismatch {met on the schematic} {3.6 % (at most 15)}}
        {fast_9pct_least_overdrive_mismatch {missed on the schematic} {8.4 mV (at least 9)}}
        {fast_9pct_short_pulses_mismatch {met on the schematic} {0 (at most 1)}}
        {fast_9pct_errors {met on the schematic} {0 chips (at most 0)}}} \
    slicer_offset {
        {slicer_offset_sigma_corners {met on the schematic} {1.62 mV (at most 3)}}}]
