// reset test: the clock recovery from an unknown state, inputs unknown until reset is asserted;
// every output must be known at every clock edge after reset is released

`timescale 1ns/1ps

module haste_cdr_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic lp = 1'bx;
    logic din = 1'bx;
    logic released = 1'b0;
    wire chip, chip_valid, data, data_valid, locked, code_error;

    haste_cdr dut (
        .clk(clk), .rst_n(rst_n), .lp(lp), .din(din),
        .chip(chip), .chip_valid(chip_valid), .data(data), .data_valid(data_valid),
        .locked(locked), .code_error(code_error)
    );

    always #125 clk = !clk;

    // outputs seen unknown after release, each counted once
    logic [5:0] seen_unknown = 6'b0;

    always @(posedge clk) if (released) seen_unknown <= seen_unknown
        | {$isunknown(chip), $isunknown(chip_valid), $isunknown(data), $isunknown(data_valid),
           $isunknown(locked), $isunknown(code_error)};

    initial begin
        #1000;
        rst_n = 1'b0;
        lp = 1'b0;
        din = 1'b0;
        #1000;
        @(negedge clk) rst_n = 1'b1;
        released = 1'b1;

        // a 1010 preamble and a run of two, then the low-power range
        repeat (40) #2000 din = !din;
        #4000 din = !din;
        lp = 1'b1;
        repeat (20) #5000 din = !din;
        #1000;
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
