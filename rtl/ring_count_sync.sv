// Ring count in the reference domain
`timescale 1ns / 1ps

module ring_count_sync (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [13:0] gray,
    output logic [13:0] count
);

    logic [13:0] gray_sync;
    logic [13:0] binary;

    sync_bits #(.WIDTH(14)) gray_synchroniser (
        .clk(ref_clk), .rst_n(rst_n), .d(gray), .q(gray_sync)
    );

    // Convert Gray to binary
    always_comb
        for (int i = 0; i < 14; i++)
            binary[i] = ^(gray_sync >> i);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else
            count <= binary;

endmodule
