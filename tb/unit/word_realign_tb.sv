// Word framing after a disturbed ck200 edge
`timescale 1ns / 1ps

module word_realign_tb;

    logic        rst_n = 1'b1;
    logic        ref_clk = 1'b0;
    logic        ck200 = 1'b0;
    logic [7:0]  dw = 8'h00;
    logic [7:0]  ew = 8'h00;

    logic        word_clk;
    logic [15:0] word;

    rx_logic dut (
        .rst_n(rst_n), .ref_clk(ref_clk), .ck200(ck200), .dw(dw), .ew(ew),
        .band(), .fine(), .boost(), .pd_en(),
        .word_clk(word_clk), .word(word), .lock(), .timeout(),
        .reg_addr(8'h00), .reg_wdata(16'h0000), .reg_write(1'b0), .reg_rdata()
    );

    always #5.0 ref_clk = ~ref_clk;
    always #2.5 ck200 = ~ck200;

    // Launch word n as two bytes, n then its complement, framed on word_clk as
    // the logic frames it: the low byte leaves while word_clk is high
    logic [7:0] count = 8'h00;

    always @(negedge ck200) begin
        #0.3;
        if (word_clk) begin
            dw = count;
        end else begin
            dw = ~count;
            count = count + 8'd1;
        end
        ew = dw;
    end

    // Number the rising edges of ck200
    int edges = 0;

    always @(posedge ck200)
        edges++;

    int  failures = 0;
    int  checked = 0;
    int  excused = 0;
    int  excused_bad = 0;
    int  wrong_after = 0;
    int  disturbances = 0;
    int  disturbed_edge = -100;
    int  offset;
    bit  watching = 1'b0;
    bit  started = 1'b0;
    logic       word_clk_before = 1'b0;
    logic [7:0] expected;

    // Check every word half a ck200 period after the word clock falls, when it is
    // whole and the next of the sequence. A load at the disturbed edge or at the
    // one after it reaches the port three to five edges later, so those words are
    // excused, and at most one of them may be wrong.
    always @(negedge ck200) begin
        if (watching && word_clk_before === 1'b1 && word_clk === 1'b0) begin
            if (!started) begin
                expected = word[7:0];
                started = 1'b1;
            end
            offset = edges - disturbed_edge;
            if (offset >= 3 && offset <= 5) begin
                excused++;
                if (word !== {~expected, expected}) begin
                    excused_bad++;
                    wrong_after++;
                end
                if (wrong_after > 1) begin
                    failures++;
                    $display("word_realign_tb: second wrong word %h after disturbance %0d", word,
                             disturbances);
                end
            end else begin
                checked++;
                if (word !== {~expected, expected}) begin
                    failures++;
                    if (failures <= 8)
                        $display("word_realign_tb: word %h at %0t ps, expected %h", word, $time,
                                 {~expected, expected});
                end
            end
            expected = expected + 8'd1;
        end
        word_clk_before = word_clk;
    end

    logic held;

    // Hold load_phase through one ck200 edge, as a runt that reaches only its flop
    // would drop that edge for it
    task automatic drop_edge(bit level);
        do @(negedge ck200); while (word_clk !== level);
        held = dut.capture.load_phase;
        force dut.capture.load_phase = held;
        disturbed_edge = edges + 1;
        disturbances++;
        wrong_after = 0;
        @(negedge ck200);
        release dut.capture.load_phase;
    endtask

    // Flip load_phase between two edges, as a runt that reaches only its flop
    // would add an edge for it
    task automatic add_edge(bit level);
        do @(negedge ck200); while (word_clk !== level);
        #0.5;
        held = ~dut.capture.load_phase;
        force dut.capture.load_phase = held;
        disturbed_edge = edges + 1;
        disturbances++;
        wrong_after = 0;
        #0.1;
        release dut.capture.load_phase;
    endtask

    // Reset the logic, then check 20 words undisturbed
    task automatic restart();
        watching = 1'b0;
        rst_n = 1'b0;
        repeat (8) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (12) @(posedge word_clk);
        started = 1'b0;
        watching = 1'b1;
        repeat (20) @(negedge word_clk);
        $display("word_realign_tb: reset, %0d words checked so far, failures = %0d", checked, failures);
    endtask

    int last_failures;

    // Drop or add one edge for load_phase from a fresh reset, with word_clk low
    // and high, and check 40 words after it
    initial begin
        for (int level = 0; level < 2; level++) begin
            restart();
            last_failures = failures;
            drop_edge(level);
            repeat (41) @(negedge word_clk);
            $display("word_realign_tb: edge dropped with word_clk %0d, %0d failures after it",
                     level, failures - last_failures);

            restart();
            last_failures = failures;
            add_edge(level);
            repeat (41) @(negedge word_clk);
            $display("word_realign_tb: edge added with word_clk %0d, %0d failures after it",
                     level, failures - last_failures);
        end

        if (!started || checked < 220) begin
            failures++;
            $display("word_realign_tb: only %0d words checked", checked);
        end
        $display("word_realign_tb: %0d disturbances, %0d words checked, %0d excused, %0d of them wrong",
                 disturbances, checked, excused, excused_bad);
        $display("word_realign_tb: failures = %0d", failures);
        $finish;
    end

endmodule
