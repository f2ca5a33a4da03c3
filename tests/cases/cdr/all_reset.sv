// reset test known answer: every register is reset

`timescale 1ns/1ps

module haste_cdr (
    input  logic clk, rst_n, lp, din,
    output logic chip, chip_valid, data, data_valid, locked, code_error
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {chip, chip_valid, data, data_valid, locked, code_error} <= 6'b0;
        else {chip, chip_valid, data, data_valid, locked, code_error} <= {din, lp, din, 3'b0};
endmodule
