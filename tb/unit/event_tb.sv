// Events over the control bus: every burst of clear events must reach the word side
`timescale 1ns / 1ps

module event_tb;

    localparam int WIDTH = 9;

    logic             src_clk = 1'b0;
    logic             dst_clk = 1'b0;
    logic             rst_n = 1'b0;
    logic [7:0]       code = '0;
    logic             event_toggle = 1'b0;
    logic             send_toggle;
    logic             src_settled;
    logic [WIDTH-1:0] dst_data;
    logic             dst_seen = 1'b0;

    toggle_event sender (
        .clk(src_clk), .rst_n(rst_n), .event_toggle(event_toggle), .bus_settled(src_settled),
        .send_toggle(send_toggle)
    );

    toggle_handshake #(.WIDTH(WIDTH), .RESET_VALUE('0), .ON_CHANGE(1'b1)) bus (
        .src_clk(src_clk), .src_rst_n(rst_n), .src_data({code, send_toggle}),
        .src_ready(), .src_settled(src_settled),
        .dst_clk(dst_clk), .dst_rst_n(rst_n), .dst_valid(), .dst_data(dst_data)
    );

    real dst_half = 4.65;
    always #5.0 src_clk = ~src_clk;
    always #(dst_half) dst_clk = ~dst_clk;

    int failures = 0;
    int bursts = 0;
    int pulses = 0;

    // Count the clears on the word side, as word_control turns a toggle into a pulse
    always @(posedge dst_clk)
        if (rst_n) begin
            if (dst_data[0] != dst_seen)
                pulses++;
            dst_seen <= dst_data[0];
        end

    // One burst: a code change that takes the bus, then two events gap cycles
    // apart, the first while the code change is still crossing
    task automatic burst(int gap);
        @(posedge src_clk);
        code <= code + 8'd1;
        @(posedge src_clk);
        event_toggle <= ~event_toggle;
        repeat (gap) @(posedge src_clk);
        event_toggle <= ~event_toggle;
        bursts++;
    endtask

    int pulses_before;

    initial begin
        repeat (4) @(posedge src_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge src_clk);

        // Bursts at every gap from 1 to 12 cycles and 8 phases of the two clocks;
        // two flips of a toggle that is sent as it is cancel within one word
        for (int phase = 0; phase < 8; phase++) begin
            dst_half = 4.3 + 0.1 * phase;
            for (int gap = 1; gap <= 12; gap++) begin
                pulses_before = pulses;
                burst(gap);
                repeat (40) @(posedge src_clk);
                if (pulses == pulses_before) begin
                    failures++;
                    $display("event_tb: miss, no clear reached the word side for a burst %0d cycles apart at phase %0d",
                             gap, phase);
                end
            end
        end

        if (dst_data[8:1] !== code) begin
            failures++;
            $display("event_tb: miss, final code %h, expected %h", dst_data[8:1], code);
        end
        $display("event_tb: %0d bursts of two events, %0d clears on the word side", bursts, pulses);
        $display("event_tb: failures = %0d", failures);
        $finish;
    end

endmodule
