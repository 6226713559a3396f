// Toggle handshake test
`timescale 1ns / 1ps

module handshake_tb;

    localparam int WIDTH = 16;

    logic             src_clk = 1'b0;
    logic             dst_clk = 1'b0;
    logic             rst_n = 1'b0;
    logic [WIDTH-1:0] src_data = '0;
    logic             src_ready;
    logic             src_settled;
    logic             dst_valid;
    logic [WIDTH-1:0] dst_data;

    toggle_handshake #(.WIDTH(WIDTH), .RESET_VALUE('0), .ON_CHANGE(1'b1)) dut (
        .src_clk(src_clk), .src_rst_n(rst_n), .src_data(src_data),
        .src_ready(src_ready), .src_settled(src_settled),
        .dst_clk(dst_clk), .dst_rst_n(rst_n), .dst_valid(dst_valid), .dst_data(dst_data)
    );

    real dst_half = 4.65;
    always #5.0 src_clk = ~src_clk;
    always #(dst_half) dst_clk = ~dst_clk;

    logic [WIDTH-1:0] previous;
    logic [WIDTH-1:0] current;
    int failures = 0;
    int changes = 0;
    int settle_waits = 0;

    // The destination may only show the last value or the one written after it
    always @(posedge dst_clk)
        if (rst_n && dst_data !== previous && dst_data !== current) begin
            failures++;
            $display("handshake_tb: miss, dst %h while old %h and new %h", dst_data, previous, current);
        end

    always @(posedge dst_clk)
        if (dst_valid)
            changes++;

    initial begin
        previous = '0;
        current  = '0;
        repeat (4) @(posedge src_clk);
        rst_n = 1'b1;

        // Step between codes whose bits all move, at 16 phases of the two clocks
        for (int phase = 0; phase < 16; phase++) begin
            dst_half = 4.3 + 0.05 * phase;
            for (int k = 0; k < 8; k++) begin
                @(posedge src_clk);
                while (!src_settled) begin
                    @(posedge src_clk);
                    settle_waits++;
                end
                if (dst_data !== current) begin
                    failures++;
                    $display("handshake_tb: miss, settled with dst %h, expected %h", dst_data, current);
                end
                #(0.37 * phase);
                previous = current;
                current  = k[0] ? 16'h003f : 16'h0040 ^ {phase[3:0], 12'h000};
                src_data = current;
            end
        end

        repeat (20) @(posedge src_clk);
        if (dst_data !== current) begin
            failures++;
            $display("handshake_tb: miss, final dst %h, expected %h", dst_data, current);
        end
        $display("handshake_tb: %0d transfers seen, %0d cycles waited for settling", changes, settle_waits);
        $display("handshake_tb: failures = %0d", failures);
        $finish;
    end

endmodule
