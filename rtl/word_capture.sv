// 8:16 word capture and word clock divider
`timescale 1ns / 1ps

module word_capture (
    input  logic        ck200,
    input  logic        rst_n,
    input  logic [7:0]  dw,
    input  logic [7:0]  ew,
    output logic        divider,
    output logic [15:0] data_word,
    output logic [15:0] edge_word
);

    logic [7:0] data_capture;
    logic [7:0] edge_capture;
    logic [7:0] data_first;
    logic [7:0] edge_first;
    logic       load_phase;

    // Divide ck200 by 2
    // The divider drives only its own inverter and the two clock buffers, so the
    // word register takes its enable from a second toggle flop in step with it.
    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n)
            divider <= 1'b0;
        else
            divider <= ~divider;

    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n)
            load_phase <= 1'b1;
        else
            load_phase <= ~load_phase;

    // Capture the demux outputs
    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n) begin
            data_capture <= '0;
            edge_capture <= '0;
            data_first   <= '0;
            edge_first   <= '0;
        end else begin
            data_capture <= dw;
            edge_capture <= ew;
            data_first   <= data_capture;
            edge_first   <= edge_capture;
        end

    // Load the word as the word clock falls, half a word period from its rising edge
    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n) begin
            data_word <= '0;
            edge_word <= '0;
        end else if (!load_phase) begin
            data_word <= {data_capture, data_first};
            edge_word <= {edge_capture, edge_first};
        end

endmodule
