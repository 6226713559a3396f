// Integral path of the CDR
`timescale 1ns / 1ps

module integral_path #(
    // Use 9 fraction bits. The default gain of 8 then moves the ring by 1/64 of a fine LSB
    // per net vote, 14 to 19 ppm on the 9-bit DAC (0.09 to 0.12% a code at the search code),
    // against 16 to 19 ppm on the 8-bit DAC.
    parameter int FRACTION = 9
) (
    input  logic       word_clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [8:0] start_code,
    input  logic       override,
    input  logic [8:0] override_code,
    input  logic [7:0] gain,
    input  logic [4:0] late_votes,
    input  logic [4:0] early_votes,
    output logic [8:0] fine
);

    localparam int WIDTH = 9 + FRACTION;
    localparam logic [FRACTION-1:0] HALF = 1 << (FRACTION - 1);

    logic signed [5:0]       net;
    logic signed [14:0]      step;
    logic        [WIDTH-1:0] accumulator;
    logic signed [WIDTH+1:0] sum;
    logic                    running;

    // Weight the net vote, one register for each step to meet 5 ns
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            net  <= '0;
            step <= '0;
        end else begin
            net  <= $signed({1'b0, late_votes}) - $signed({1'b0, early_votes});
            step <= net * $signed({1'b0, gain});
        end

    // Delay run by one word
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n)
            running <= 1'b0;
        else
            running <= run;

    // Accumulate and saturate at both rails
    assign sum = $signed({2'b00, accumulator}) + step;

    // Load the start code on the word in which run rises as well, because the search result
    // and run can arrive in the same control word.
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n)
            accumulator <= {9'd224, HALF};
        else if (override)
            accumulator <= {override_code, HALF};
        else if (!run || !running)
            accumulator <= {start_code, HALF};
        else if (sum < 0)
            accumulator <= '0;
        else if (sum > $signed({2'b00, {WIDTH{1'b1}}}))
            accumulator <= '1;
        else
            accumulator <= sum[WIDTH-1:0];

    assign fine = accumulator[WIDTH-1:FRACTION];

endmodule
