# range toggle into the low-power frame at slow_cold

set fake::figures [dict create \
    "frame_toggle_to_lp slow_cold nominal" {errors 0 chips 16 pwe_pct 4.1 least_overdrive_mv 12.9 least_overdrive_chip 2 short_pulses 0 power_uw 12.1 lp_switch_us 4.0}]
set fake::rows [dict create \
    frame_toggle_to_lp {
        {toggle_to_lp_errors {met on the schematic} {0 chips (at most 0)}}
        {toggle_to_lp_chips {met on the schematic} {16 chips (at least 16, at most 16)}}
        {toggle_to_lp_least_overdrive {met on the schematic} {12.9 mV (at least 9)}}}]
