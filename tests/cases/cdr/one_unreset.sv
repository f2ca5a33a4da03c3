// reset test known answer: data has no reset and is written only on a strobe that never
// comes, so it stays unknown after reset is released

`timescale 1ns/1ps

module haste_cdr (
    input  logic clk, rst_n, lp, din,
    output logic chip, chip_valid, data, data_valid, locked, code_error
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {chip, chip_valid, data_valid, locked, code_error} <= 5'b0;
        else {chip, chip_valid, data_valid, locked, code_error} <= {din, lp, 3'b0};

    always_ff @(posedge clk) if (data_valid) data <= din;
endmodule
