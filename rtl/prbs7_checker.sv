// Self-seeding PRBS7 checker
`timescale 1ns / 1ps

module prbs7_checker (
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [15:0] received,
    output logic        in_sync,
    output logic [15:0] errors,
    output logic [15:0] words
);

    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] residual;
    logic [6:0]  seed;
    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [15:0] expected;
    logic [15:0] mismatch;
    logic [4:0]  error_count;
    logic [4:0]  word_errors;
    logic        counting;
    logic [2:0]  bad_run;
    logic        obeys;
    logic        bad_word;
    logic [16:0] error_sum;

    // Test the received bits against the recurrence
    assign stream = {received, history[0], history[1], history[2], history[3],
                     history[4], history[5], history[6]};

    always_comb
        for (int k = 0; k < 16; k++)
            residual[k] = stream[k+7] ^ stream[k+1] ^ stream[k];

    assign obeys = residual == '0;

    // Newest bit first, as the generator state holds them
    always_comb
        for (int i = 0; i < 7; i++)
            seed[i] = received[15-i];

    // Predict the word from the checker's own state
    function automatic logic [22:0] run_word(input logic [6:0] start);
        logic [6:0]  shift;
        logic [15:0] bits;
        shift = start;
        for (int k = 0; k < 16; k++) begin
            bits[k] = shift[5] ^ shift[6];
            shift   = {shift[5:0], bits[k]};
        end
        return {shift, bits};
    endfunction

    assign {next_state, expected} = run_word(state);

    assign mismatch = expected ^ received;

    always_comb begin
        error_count = '0;
        for (int k = 0; k < 16; k++)
            error_count = error_count + {4'd0, mismatch[k]};
    end

    assign bad_word  = error_count > 5'd4;
    assign error_sum = {1'b0, errors} + {12'd0, word_errors};

    // Seed, track and drop sync
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            history  <= '0;
            state    <= '0;
            in_sync  <= 1'b0;
            bad_run  <= '0;
        end else begin
            history <= seed;
            if (!in_sync) begin
                if (obeys && seed != '0) begin
                    in_sync <= 1'b1;
                    bad_run <= '0;
                end
                state <= seed;
            end else begin
                state <= next_state;
                if (bad_word) begin
                    bad_run <= bad_run + 3'd1;
                    if (bad_run == 3'd7)
                        in_sync <= 1'b0;
                end else begin
                    bad_run <= '0;
                end
            end
        end

    // Count errors while in sync and enabled, a word after they are found
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            word_errors <= '0;
            counting    <= 1'b0;
            errors      <= '0;
            words       <= '0;
        end else begin
            word_errors <= error_count;
            counting    <= in_sync && enable;
            if (clear) begin
                errors <= '0;
                words  <= '0;
            end else if (counting) begin
                errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
                if (words != 16'hffff)
                    words <= words + 16'd1;
            end
        end

endmodule
