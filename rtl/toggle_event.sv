// Event toggle that crosses the control bus in a word of its own
`timescale 1ns / 1ps

// The control bus sends a word whenever its data differs from the last word
// sent, so two flips of a toggle between words would cancel and the event
// would be lost. The toggle sent here flips only while the bus is settled (it
// has carried its last word and holds no change), so every flip goes over in
// its own word. Events that come while the bus is busy wait, and several
// waiting events cross as one, which suits a clear.
module toggle_event (
    input  logic clk,
    input  logic rst_n,
    input  logic event_toggle,
    input  logic bus_settled,
    output logic send_toggle
);

    logic seen;
    logic pending;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            seen        <= 1'b0;
            pending     <= 1'b0;
            send_toggle <= 1'b0;
        end else begin
            seen <= event_toggle;
            if (bus_settled && (pending || event_toggle != seen)) begin
                send_toggle <= ~send_toggle;
                pending     <= 1'b0;
            end else if (event_toggle != seen)
                pending <= 1'b1;
        end

endmodule
