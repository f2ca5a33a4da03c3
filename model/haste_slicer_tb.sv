// frame testbench of the real-number model; the fitted parameters come from model_params.svh,
// which the model bench writes into its run folder
//
// plusargs: +chips=FILE (chip levels after the chip with the carrier off), +chip_ns, +high_v,
// +index, +lp, +counted, +tail_ns, +out=FILE

`timescale 1ns/1ps
`include "model_params.svh"

module haste_slicer_tb;

    // offset sigma stated in the datasheet: the largest of the 30-sample slicer_offset runs
    // (make mismatch-frames, 1.72 mV at fast_hot, extracted slicer)
    parameter real OFFSET_SIGMA_V = 1.72e-3;
    parameter real OFFSET_SIGMAS = 0.0;
    parameter int PREAMBLE = 20;

    real rfin = 0.0;
    logic lp = 1'b0;
    wire dout;

    // the clock recovery on dout, on a clock 0.3% off 4 MHz, reset released in the chip with
    // the carrier off
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    wire chip, chip_valid, data, data_valid, locked, code_error;

    always #(250.75 / 2.0) clk = !clk;
    initial #(500.0) rst_n = 1'b1;

    haste_cdr cdr (
        .clk(clk), .rst_n(rst_n), .lp(lp), .din(dout),
        .chip(chip), .chip_valid(chip_valid), .data(data), .data_valid(data_valid),
        .locked(locked), .code_error(code_error)
    );


    haste_slicer #(
        .ENV_REST_V(`ENV_REST_V), .ENV_GAIN(`ENV_GAIN), .ENV_KNEE_V(`ENV_KNEE_V),
        .ATTACK_NS(`ATTACK_NS), .DECAY_V_PER_US(`DECAY_V_PER_US), .DECAY_TAIL_V(`DECAY_TAIL_V),
        .TAU_FAST_US(`TAU_FAST_US), .TAU_LP_US(`TAU_LP_US),
        .OFFSET_V(`OFFSET_V + OFFSET_SIGMAS * OFFSET_SIGMA_V),
        .T0_FAST_RISE_NS(`T0_FAST_RISE_NS), .K_FAST_RISE_VNS(`K_FAST_RISE_VNS),
        .T0_FAST_FALL_NS(`T0_FAST_FALL_NS), .K_FAST_FALL_VNS(`K_FAST_FALL_VNS),
        .T0_LP_RISE_NS(`T0_LP_RISE_NS), .K_LP_RISE_VNS(`K_LP_RISE_VNS),
        .T0_LP_FALL_NS(`T0_LP_FALL_NS), .K_LP_FALL_VNS(`K_LP_FALL_VNS),
        .SHAPER_RISE_NS(`SHAPER_RISE_NS), .SHAPER_FALL_NS(`SHAPER_FALL_NS)
    ) dut (
        .rfin(rfin), .lp(lp), .dout(dout)
    );

    int chips[0:4095];
    int count = 0;
    real chip_ns = 2000.0;
    real high_v = 0.3;
    real index = 0.09;
    real tail_ns = 0.0;
    int counted = 0;
    int lp_level = 0;
    string chips_path;
    string out_path;
    int file;
    int out = 0;

    // pin amplitude of chip i, i = 0 being the chip with the carrier off
    function automatic real level(input int i);
        if (i <= 0) return 0.0;
        if (i > count) i = count;
        return chips[i - 1] ? high_v : high_v * (1.0 - index) / (1.0 + index);
    endfunction

    `include "frame_carrier.svh"

    initial begin
        if (!$value$plusargs("chips=%s", chips_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("error: +chips and +out are needed");
            $finish;
        end
        void'($value$plusargs("chip_ns=%f", chip_ns));
        void'($value$plusargs("high_v=%f", high_v));
        void'($value$plusargs("tail_ns=%f", tail_ns));
        read_frame_plusargs();

        file = $fopen(chips_path, "r");
        if (file == 0) begin
            $display("error: cannot read %s", chips_path);
            $finish;
        end
        while (count < 4096 && $fscanf(file, "%d", chips[count]) == 1) count = count + 1;
        $fclose(file);
        if (count == 0) begin
            $display("error: no chips in %s", chips_path);
            $finish;
        end
        out = $fopen(out_path, "w");
        $fdisplay(out, "initial %0d", dout === 1'b1);

        drive_envelope(count);
        wait_until((count + 1) * chip_ns + tail_ns);
        $fdisplay(out, "end %.3f", $realtime);
        $fclose(out);
        $finish;
    end

    // least overdrive past the trip point on each counted chip's side, every 10 ns over the
    // middle half of the chip
    real least;
    real side;
    real overdrive;

    initial begin
        #(0.5);
        for (int k = 0; k < counted && PREAMBLE + k < count; k++) begin
            wait_until((PREAMBLE + k + 1.25) * chip_ns);
            side = chips[PREAMBLE + k] ? 1.0 : -1.0;
            least = 1.0;
            while ($realtime <= (PREAMBLE + k + 1.75) * chip_ns) begin
                overdrive = side * (dut.env - dut.thr - dut.OFFSET_V);
                if (overdrive < least) least = overdrive;
                #(10.0);
            end
            $fdisplay(out, "chip %0d %.6e", k, least);
        end
    end

    always @(dout) if ($realtime > 0) $fdisplay(out, "edge %.3f %0d", $realtime, dout);
    always @(posedge clk) if (chip_valid && out != 0) $fdisplay(out, "cdr %.3f %0d", $realtime, chip);

endmodule
