// carrier envelope and frame plusargs shared by the icarus frame testbenches. the including
// module declares rfin, chip_ns, index, counted, lp_level and lp, and a function level(i) that
// gives the pin amplitude of chip i, chip 0 being the one with the carrier off

task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
endtask

task automatic read_frame_plusargs;
    void'($value$plusargs("lp=%d", lp_level));
    void'($value$plusargs("index=%f", index));
    void'($value$plusargs("counted=%d", counted));
    lp = lp_level[0];
endtask

// edges of 2.5% of a chip centred on the chip boundaries, in 1 ns steps, up to chip last
task automatic drive_envelope(input int last);
    real ramp_ns;
    int steps;
    ramp_ns = 0.025 * chip_ns;
    steps = $rtoi(ramp_ns);
    for (int i = 1; i <= last; i++) begin
        if (level(i) != level(i - 1)) begin
            wait_until(i * chip_ns - ramp_ns / 2.0);
            for (int step = 1; step <= steps; step++) begin
                #(1.0);
                rfin = level(i - 1) + (level(i) - level(i - 1)) * step / steps;
            end
        end
    end
endtask
