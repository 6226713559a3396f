// PRBS7 word generator
`timescale 1ns / 1ps

module prbs7_generator (
    input  logic        word_clk,
    input  logic        rst_n,
    output logic [15:0] pattern
);

    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [15:0] next_pattern;

    // Run x^7 + x^6 + 1 over one word, earliest bit first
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

    assign {next_state, next_pattern} = run_word(state);

    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            state   <= 7'h7f;
            pattern <= '0;
        end else begin
            state   <= next_state;
            pattern <= next_pattern;
        end

endmodule
