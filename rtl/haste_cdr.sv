// clock recovery for the haste-slicer dout: chips by majority vote, Manchester bits, lock

`timescale 1ns/1ps

module haste_cdr (
    input  logic clk,
    input  logic rst_n,
    input  logic lp,
    input  logic din,
    output logic chip,
    output logic chip_valid,
    output logic data,
    output logic data_valid,
    output logic locked,
    output logic code_error
);

    // samples a chip in each range, and the samples that a new level must hold before it is
    // accepted: a glitch of an eighth of a chip (250 ns, 625 ns) reaches at most 1 and 3 of them
    localparam int FAST_SAMPLES = 8;
    localparam int LP_SAMPLES = 20;
    localparam int FAST_HOLD = 2;
    localparam int LP_HOLD = 4;

    // reset released on the clock
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    assign reset_n = reset_sync[1];

    // synchronisers
    logic [1:0] din_sync;
    logic [1:0] lp_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            din_sync <= 2'b00;
            lp_sync <= 2'b00;
        end else begin
            din_sync <= {din_sync[0], din};
            lp_sync <= {lp_sync[0], lp};
        end

    // range in use, taken from lp at each accepted edge
    logic range_lp;
    logic [4:0] samples;
    logic [2:0] hold;

    assign samples = range_lp ? 5'(LP_SAMPLES) : 5'(FAST_SAMPLES);
    assign hold = range_lp ? 3'(LP_HOLD) : 3'(FAST_HOLD);

    // deglitcher: a new level is accepted once hold of the last 2 * hold - 1 samples show it,
    // so that a glitch which reaches hold - 1 samples never passes, even beside a real edge.
    // the vote reads the synchronised input delayed by hold - 1 samples, so that an accepted
    // clean edge lines up with the first sample of its new level
    logic level;
    logic [5:0] recent;
    logic [6:0] window, differ;
    logic [2:0] count;
    logic edge_seen;
    logic vote_input;

    assign window = range_lp ? 7'b1111111 : 7'b0000111;
    assign differ = {recent[5:0], din_sync[1]} ^ {7{level}};
    assign count = 3'(differ[0] & window[0]) + 3'(differ[1] & window[1]) + 3'(differ[2] & window[2])
        + 3'(differ[3] & window[3]) + 3'(differ[4] & window[4]) + 3'(differ[5] & window[5])
        + 3'(differ[6] & window[6]);
    assign edge_seen = count >= hold;
    assign vote_input = range_lp ? recent[2] : recent[0];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            level <= 1'b0;
            recent <= 6'd0;
        end else begin
            recent <= {recent[4:0], din_sync[1]};
            if (edge_seen) level <= !level;
        end

    // edge spacing in samples, and its windows: one or two chips, each within 30%
    logic [6:0] spacing;
    logic one_chip, two_chips, spacing_good, edges_lost;
    logic three_equal;

    logic [10:0] spacing_wide, samples_wide;

    assign spacing_wide = 11'(spacing);
    assign samples_wide = 11'(samples);
    assign one_chip = (11'd10 * spacing_wide >= 11'd7 * samples_wide) && (11'd10 * spacing_wide <= 11'd13 * samples_wide);
    assign two_chips = (11'd5 * spacing_wide >= 11'd7 * samples_wide) && (11'd5 * spacing_wide <= 11'd13 * samples_wide);
    assign spacing_good = one_chip || two_chips;
    assign edges_lost = 11'd5 * spacing_wide > 11'd13 * samples_wide;

    // chip phase in sixteenths of a sample, 0 at a chip boundary. the chip period is trained
    // on the accepted edge spacings, an eighth of the difference at each edge, so that a rate
    // offset leaves no standing phase error. once locked, each accepted edge moves the phase
    // by half its measured error; before that, each edge sets it. an edge is seen on the first
    // sample after it, half a sample late on average, so it stands for phase 8
    logic [9:0] phase, period;
    logic phase_valid;
    logic [1:0] good_spacings;
    logic signed [11:0] phase_signed, period_signed, offset, corrected, measured, trained;
    logic [9:0] next_phase, counted_phase;

    // the trained period stays within a quarter of the nominal chip
    logic signed [11:0] low_period, high_period;

    assign low_period = range_lp ? 12'sd240 : 12'sd96;
    assign high_period = range_lp ? 12'sd400 : 12'sd160;
    assign phase_signed = $signed({2'b00, phase});
    assign period_signed = $signed({2'b00, period});

    assign next_phase = corrected[9:0];

    always_comb begin
        offset = phase_signed - 12'sd8;
        if (offset >= (period_signed >>> 1)) offset = offset - period_signed;
        corrected = phase_signed - (offset >>> 1) + 12'sd16;
        if (corrected >= period_signed) corrected = corrected - period_signed;
        if (corrected < 12'sd0) corrected = corrected + period_signed;

        measured = two_chips ? $signed({2'b00, spacing, 3'b000}) : $signed({1'b0, spacing, 4'b0000});
        trained = period_signed + ((measured - period_signed) >>> 3);

        counted_phase = (phase + 10'd16 >= period) ? phase + 10'd16 - period : phase + 10'd16;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            range_lp <= 1'b0;
            spacing <= 7'd0;
            phase <= 10'd0;
            period <= 10'(FAST_SAMPLES * 16);
            phase_valid <= 1'b0;
            good_spacings <= 2'd0;
            locked <= 1'b0;
        end else if (edge_seen) begin
            range_lp <= lp_sync[1];
            spacing <= 7'd1;
            phase_valid <= 1'b1;
            phase <= (locked && spacing_good) ? next_phase : 10'd24;
            if (lp_sync[1] != range_lp || !phase_valid) period <= lp_sync[1] ? 10'(LP_SAMPLES * 16) : 10'(FAST_SAMPLES * 16);
            else if (spacing_good && trained >= low_period && trained <= high_period) period <= trained[9:0];
            if (!phase_valid || !spacing_good) begin
                good_spacings <= 2'd0;
                locked <= 1'b0;
            end else if (good_spacings == 2'd2) begin
                locked <= 1'b1;
            end else begin
                good_spacings <= good_spacings + 2'd1;
            end
        end else begin
            if (spacing != 7'h7f) spacing <= spacing + 7'd1;
            phase <= counted_phase;
            if (edges_lost || three_equal) begin
                phase_valid <= phase_valid && !edges_lost;
                good_spacings <= 2'd0;
                locked <= 1'b0;
            end
        end

    // majority of five samples over the middle half of the chip; the last one decides
    logic [2:0] votes;
    logic sample_now, decide_now;
    logic [4:0] position;

    assign position = 5'(phase >> 4);
    assign sample_now = (range_lp
        ? (position == 5'd6 || position == 5'd8 || position == 5'd10 || position == 5'd12 || position == 5'd14)
        : (position == 5'd2 || position == 5'd3 || position == 5'd4 || position == 5'd5 || position == 5'd6));
    assign decide_now = sample_now && position == (range_lp ? 5'd14 : 5'd6);

    // chips, bits and errors
    logic previous, before_previous;
    logic [1:0] history;
    logic paired, second_half, first_chip;
    logic decided;

    assign decided = (votes + 3'(vote_input)) >= 3'd3;
    assign three_equal = decide_now && phase_valid && history == 2'd2 && decided == previous && previous == before_previous;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            votes <= 3'd0;
            chip <= 1'b0;
            chip_valid <= 1'b0;
            data <= 1'b0;
            data_valid <= 1'b0;
            code_error <= 1'b0;
            previous <= 1'b0;
            before_previous <= 1'b0;
            history <= 2'd0;
            paired <= 1'b0;
            second_half <= 1'b0;
            first_chip <= 1'b0;
        end else begin
            chip_valid <= 1'b0;
            data_valid <= 1'b0;
            code_error <= three_equal || (edge_seen && phase_valid && !spacing_good);
            if (!phase_valid || (edge_seen && !spacing_good)) begin
                votes <= 3'd0;
                history <= 2'd0;
                paired <= 1'b0;
                second_half <= 1'b0;
            end else if (decide_now) begin
                votes <= 3'd0;
                chip <= decided;
                chip_valid <= 1'b1;
                before_previous <= previous;
                previous <= decided;
                if (history != 2'd2) history <= history + 2'd1;

                // bits pair from the first two-chip run, whose second chip opens a bit
                if (!paired) begin
                    if (history != 2'd0 && decided == previous) begin
                        paired <= 1'b1;
                        second_half <= 1'b1;
                        first_chip <= decided;
                    end
                end else if (second_half) begin
                    data <= first_chip;
                    data_valid <= 1'b1;
                    second_half <= 1'b0;
                end else begin
                    first_chip <= decided;
                    second_half <= 1'b1;
                end
            end else if (sample_now) begin
                votes <= votes + 3'(vote_input);
            end
        end

endmodule
