# a run that breaks: the seed's folder is missing and signoff prints a line that cannot be read

set fake::figures [dict create \
    "frame_lp_9 typical nominal" {errors 0 chips 16 pwe_pct 3.1 short_pulses 0 cdr_errors 0 cdr_chips 16 least_overdrive_mv 13.7 least_overdrive_chip 2}]
set fake::lines {{Segmentation fault (core dumped)}}
