// PRBS7 generator and checker test
`timescale 1ns / 1ps

module prbs_tb;

    logic        word_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b1;
    logic        clear = 1'b0;
    logic [15:0] pattern;
    logic [15:0] received = '0;
    logic        in_sync;
    logic [15:0] errors;
    logic [15:0] words;

    prbs7_generator generator (.word_clk(word_clk), .rst_n(rst_n), .pattern(pattern));

    prbs7_checker dut (
        .word_clk(word_clk), .rst_n(rst_n), .enable(enable), .clear(clear),
        .received(received), .in_sync(in_sync), .errors(errors), .words(words)
    );

    always #5 word_clk = ~word_clk;

    int failures = 0;

    // First bits of x^7 + x^6 + 1 after the all-ones seed, as the bench transmitter sends them
    string reference = "0000001000001100001010001111001000101100111010100111110100001110";

    // Shift the reference stream from a software copy of the recurrence
    logic [6:0] software = 7'h7f;
    function automatic logic [15:0] software_word();
        logic [15:0] bits;
        for (int k = 0; k < 16; k++) begin
            bits[k] = software[5] ^ software[6];
            software = {software[5:0], bits[k]};
        end
        return bits;
    endfunction

    task automatic expect_value(input string what, input int actual, input int expected);
        if (actual != expected) begin
            failures++;
            $display("prbs_tb: miss, %s = %0d, expected %0d", what, actual, expected);
        end else
            $display("prbs_tb: %s = %0d", what, actual);
    endtask

    // Feed one word a cycle: 0 clean, 1 dead line, 2 random errors at 1 in 16
    int mode = 1;
    int flip = -1;
    int sync_words;
    int unsigned seed = 7;

    always @(negedge word_clk)
        if (rst_n) begin
            received = software_word();
            if (mode == 1)
                received = '0;
            else if (mode == 2)
                for (int k = 0; k < 16; k++)
                    received[k] ^= $urandom(seed) % 16 == 0;
            if (flip >= 0) begin
                received[flip] = ~received[flip];
                flip = -1;
            end
        end

    task automatic words_pass(input int count);
        repeat (count) @(posedge word_clk);
        #1;
    endtask

    initial begin
        repeat (2) @(posedge word_clk);
        #1;
        rst_n = 1'b1;

        // Compare the generator with the reference string, earliest bit first
        for (int w = 0; w < 4; w++) begin
            @(posedge word_clk);
            #1;
            for (int k = 0; k < 16; k++)
                if (pattern[k] !== (reference[16 * w + k] == "1")) begin
                    failures++;
                    $display("prbs_tb: miss, generator bit %0d of word %0d", k, w);
                end
        end
        $display("prbs_tb: generator compared with the reference over 64 bits");

        // Sync from a dead line that turns into PRBS7
        mode = 0;
        sync_words = 0;
        while (!in_sync && sync_words < 50) begin
            words_pass(1);
            sync_words++;
        end
        expect_value("words to sync", sync_words, 2);

        clear = 1'b1;
        words_pass(1);
        clear = 1'b0;
        words_pass(1000);
        expect_value("errors in 1000 clean words", errors, 0);
        expect_value("words counted", words, 1000);

        // Flip three single bits, two of them at the word ends
        for (int e = 0; e < 3; e++) begin
            words_pass(20);
            flip = e == 0 ? 0 : e == 1 ? 15 : 7;
        end
        words_pass(5);
        expect_value("errors after three flipped bits", errors, 3);
        expect_value("in sync after isolated errors", in_sync, 1);

        // A dead line drops sync and never seeds on zeros
        mode = 1;
        words_pass(40);
        expect_value("in sync on a dead line", in_sync, 0);
        if (errors < 16'd30) begin
            failures++;
            $display("prbs_tb: miss, only %0d errors counted on a dead line", errors);
        end

        // Count at a high error rate, as on a closed eye
        mode = 2;
        words_pass(20);
        clear = 1'b1;
        words_pass(1);
        clear = 1'b0;
        words_pass(100);
        expect_value("in sync at 1 error in 16 bits", in_sync, 1);
        if (errors < 16'd60 || errors > 16'd140) begin
            failures++;
            $display("prbs_tb: miss, %0d errors in 100 words at 1 in 16, expected about 100", errors);
        end else
            $display("prbs_tb: %0d errors in 100 words at 1 in 16", errors);

        // Disabled counting holds the count
        mode = 0;
        enable = 1'b0;
        clear = 1'b1;
        words_pass(1);
        clear = 1'b0;
        flip = 3;
        words_pass(100);
        expect_value("errors while disabled", errors, 0);
        expect_value("words while disabled", words, 0);

        $display("prbs_tb: failures = %0d", failures);
        $finish;
    end

endmodule
