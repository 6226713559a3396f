// 8:16 word capture and word clock
`timescale 1ns / 1ps

module word_capture (
    input  logic        ck200,
    input  logic        rst_n,
    input  logic [7:0]  dw,
    input  logic [7:0]  ew,
    output logic        word_clk,
    output logic [15:0] data_word,
    output logic [15:0] edge_word
);

    logic [7:0] data_capture;
    logic [7:0] edge_capture;
    logic [7:0] data_first;
    logic [7:0] edge_first;

    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n) begin
            data_capture <= '0;
            edge_capture <= '0;
            data_first   <= '0;
            edge_first   <= '0;
            word_clk     <= 1'b0;
            data_word    <= '0;
            edge_word    <= '0;
        end else begin
            data_capture <= dw;
            edge_capture <= ew;
            data_first   <= data_capture;
            edge_first   <= edge_capture;
            word_clk     <= ~word_clk;

            // Load the word as the word clock falls, half a word period from its rising edge
            if (word_clk) begin
                data_word <= {data_capture, data_first};
                edge_word <= {edge_capture, edge_first};
            end
        end

endmodule
