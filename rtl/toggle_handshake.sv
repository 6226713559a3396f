// Toggle handshake bus
`timescale 1ns / 1ps

module toggle_handshake #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0,
    parameter bit               ON_CHANGE   = 1'b1
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    output logic             src_ready,
    output logic             src_settled,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic             dst_valid,
    output logic [WIDTH-1:0] dst_data
);

    logic             request;
    logic             acknowledge;
    logic             acknowledge_sync;
    logic             started;
    logic [WIDTH-1:0] hold;
    logic             launch;

    logic             request_sync;
    logic             request_seen;

    // Source side
    assign src_ready   = request == acknowledge_sync;
    assign launch      = src_ready && (!ON_CHANGE || !started || src_data != hold);
    assign src_settled = src_ready && started && src_data == hold;

    always_ff @(posedge src_clk or negedge src_rst_n)
        if (!src_rst_n) begin
            request <= 1'b0;
            started <= 1'b0;
            hold    <= RESET_VALUE;
        end else if (launch) begin
            request <= ~request;
            started <= 1'b1;
            hold    <= src_data;
        end

    sync_bits #(.WIDTH(1)) acknowledge_synchroniser (
        .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_sync)
    );

    // Destination side
    sync_bits #(.WIDTH(1)) request_synchroniser (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_sync)
    );

    // Take every bit of the held word in one edge, two cycles after the toggle
    always_ff @(posedge dst_clk or negedge dst_rst_n)
        if (!dst_rst_n) begin
            request_seen <= 1'b0;
            dst_valid    <= 1'b0;
            dst_data     <= RESET_VALUE;
        end else begin
            request_seen <= request_sync;
            dst_valid    <= request_sync != request_seen;
            if (request_sync != request_seen)
                dst_data <= hold;
        end

    assign acknowledge = request_seen;

endmodule
