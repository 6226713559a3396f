// Prescaled ring cycle counter
`timescale 1ns / 1ps

module ring_counter (
    input  logic        ck200,
    input  logic        rst_n,
    output logic [13:0] gray
);

    logic [2:0]  low;
    logic [10:0] high;
    logic        carry;
    logic [13:0] count;

    // Count with the upper carry registered one cycle ahead
    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n) begin
            low   <= '0;
            high  <= '0;
            carry <= 1'b0;
        end else begin
            low   <= low + 3'd1;
            carry <= low == 3'd6;
            if (carry)
                high <= high + 11'd1;
        end

    assign count = {high, low};

    // Register the Gray code so that one bit moves a cycle
    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n)
            gray <= '0;
        else
            gray <= count ^ (count >> 1);

endmodule
