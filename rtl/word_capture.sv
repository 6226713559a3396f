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
    logic divider_next;

    assign divider_next = ~divider;

    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n)
            divider <= 1'b0;
        else
            divider <= divider_next;

    // Take the load enable from the divider's inverter
    // The enable follows the divider on every ck200 edge, so an edge that reaches
    // one of the two flops and not the other is undone on the next edge. The flow
    // gets the kit's flop itself, because synthesis would merge two flops of the
    // same input and reset, and the divider would then drive the word register.
`ifdef SG13G2_CELLS
    sg13g2_dfrbpq_1 load_flop (.CLK(ck200), .RESET_B(rst_n), .D(divider_next), .Q(load_phase));
`else
    always_ff @(posedge ck200 or negedge rst_n)
        if (!rst_n)
            load_phase <= 1'b0;
        else
            load_phase <= divider_next;
`endif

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
        end else if (load_phase) begin
            data_word <= {data_capture, data_first};
            edge_word <= {edge_capture, edge_first};
        end

endmodule
