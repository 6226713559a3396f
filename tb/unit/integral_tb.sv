// Integral path test
`timescale 1ns / 1ps

module integral_tb;

    logic       word_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic [8:0] start_code = 9'd400;
    logic       override = 1'b0;
    logic [8:0] override_code = 9'd0;
    logic [7:0] gain = 8'd8;
    logic [4:0] late_votes = '0;
    logic [4:0] early_votes = '0;
    logic [8:0] fine;

    integral_path dut (
        .word_clk(word_clk), .rst_n(rst_n), .run(run), .start_code(start_code),
        .override(override), .override_code(override_code), .gain(gain),
        .late_votes(late_votes), .early_votes(early_votes), .fine(fine)
    );

    always #5 word_clk = ~word_clk;

    int failures = 0;
    int cycles;
    logic [8:0] last;

    task automatic expect_code(input string what, input int expected);
        if (fine !== expected[8:0]) begin
            failures++;
            $display("integral_tb: miss, %s: fine %0d, expected %0d", what, fine, expected);
        end else
            $display("integral_tb: %s: fine %0d", what, fine);
    endtask

    // Run a number of cycles and fail on any step larger than one code
    task automatic run_cycles(input int count);
        for (int i = 0; i < count; i++) begin
            last = fine;
            @(posedge word_clk);
            #1;
            if (int'(fine) > int'(last) + 1 || int'(last) > int'(fine) + 1) begin
                failures++;
                $display("integral_tb: miss, fine jumped from %0d to %0d", last, fine);
            end
        end
    endtask

    initial begin
        repeat (2) @(posedge word_clk);
        rst_n = 1'b1;
        repeat (3) @(posedge word_clk);
        #1;
        expect_code("follows the search while stopped", 400);

        // Check the step: gain 8 and one net late vote a word move one code in 64 words
        run = 1'b1;
        late_votes = 5'd1;
        repeat (2) @(posedge word_clk);
        #1;
        cycles = 0;
        last = fine;
        while (fine == 9'd400 && cycles < 1000) begin
            @(posedge word_clk);
            #1;
            cycles++;
        end
        if (cycles < 30 || cycles > 34) begin
            failures++;
            $display("integral_tb: miss, first code step after %0d words, expected about 32", cycles);
        end else
            $display("integral_tb: first code step after %0d words (half a code from the start)", cycles);

        // Drive into the upper rail and hold, at the largest gain that moves under a code a word
        late_votes = 5'd16;
        gain = 8'd31;
        run_cycles(200);
        expect_code("upper rail", 511);
        run_cycles(50);
        expect_code("upper rail held", 511);

        // Turn round and drive into the lower rail
        late_votes = 5'd0;
        early_votes = 5'd16;
        run_cycles(700);
        expect_code("lower rail", 0);
        run_cycles(50);
        expect_code("lower rail held", 0);

        // Override holds the code, release continues from it
        early_votes = 5'd0;
        override_code = 9'd377;
        override = 1'b1;
        repeat (3) @(posedge word_clk);
        #1;
        expect_code("override", 377);
        late_votes = 5'd1;
        gain = 8'd8;
        override = 1'b0;
        @(posedge word_clk);
        #1;
        expect_code("override released", 377);
        run_cycles(20);
        expect_code("continues from the override", 377);
        run_cycles(30);
        expect_code("steps up from the override", 378);

        // Stop on the last trial code of a search
        late_votes = 5'd0;
        run = 1'b0;
        start_code = 9'd347;
        repeat (3) @(posedge word_clk);
        #1;
        expect_code("follows the last trial", 347);

        // Cross the result and run in one word, as the control word carries them
        start_code = 9'd346;
        run = 1'b1;
        @(posedge word_clk);
        #1;
        expect_code("result and run in one word", 346);
        run_cycles(30);
        expect_code("track holds the result with no vote", 346);

        $display("integral_tb: failures = %0d", failures);
        $finish;
    end

endmodule
