// CTLE adaptation test
`timescale 1ns / 1ps

module adapt_tb;

    logic        word_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data_word = '0;
    logic [15:0] edge_word = '0;
    logic [1:0]  mode = 2'd0;
    logic        clear = 1'b0;
    logic        reload = 1'b0;
    logic [2:0]  start_code = 3'd0;

    logic [15:0] received;
    logic [4:0]  late_votes, early_votes;
    logic [4:0]  run_end, run_end_late, isolated, isolated_late;
    logic [4:0]  invalid_count, non_transition_count;
    logic [15:0] transitions, non_transitions, invalid_edges;
    logic [2:0]  boost;
    logic        converged;
    logic        beyond;
    logic [3:0]  decisions;

    edge_stats statistics (
        .word_clk(word_clk), .rst_n(rst_n), .data_word(data_word), .edge_word(edge_word),
        .received(received), .late_votes(late_votes), .early_votes(early_votes),
        .run_end(run_end), .run_end_late(run_end_late), .isolated(isolated),
        .isolated_late(isolated_late), .invalid_count(invalid_count),
        .non_transition_count(non_transition_count), .transitions(transitions),
        .non_transitions(non_transitions), .invalid_edges(invalid_edges)
    );

    ctle_adapt dut (
        .word_clk(word_clk), .rst_n(rst_n), .mode(mode), .clear(clear),
        .reload(reload), .start_code(start_code), .override(1'b0), .override_code(3'd0),
        .run_end(run_end), .run_end_late(run_end_late), .isolated(isolated),
        .isolated_late(isolated_late), .invalid_count(invalid_count),
        .non_transition_count(non_transition_count), .boost(boost), .converged(converged),
        .beyond(beyond), .decisions(decisions)
    );

    always #5 word_clk = ~word_clk;

    // Channel: a transition after a run crosses later than one after a single bit by
    // 0.1 UI for every code below the optimum, with 0.05 UI of random crossing noise
    int          optimum_milli = 3500;
    bit          dead = 1'b0;
    // A shut eye that has lost its single bits: one run in five is a single bit and the
    // rest 2 or 3 bits long, so transitions stay dense but few of them are isolated
    bit          shut = 1'b0;
    // A slipping loop: every crossing falls on either side of the edge sample at random,
    // and one edge sample in invalid_period between two equal bits differs from both
    bit          slip = 1'b0;
    int          invalid_period = 0;
    // The far channel's shut eye: half the runs are single bits and the rest 2 to 16
    // bits long, so one boundary in five is a transition and both classes stay balanced.
    // In both shut eyes every crossing falls on either side of the edge sample at random.
    bit          far = 1'b0;
    logic        run_value = 1'b0;
    int          run_left = 0;
    int          steady_seen = 0;
    int unsigned seed = 11;
    logic [6:0]  shift = 7'h7f;
    logic        bit_older = 1'b0;
    logic        pending = 1'b0;

    function automatic logic prbs_bit();
        logic value;
        value = shift[5] ^ shift[6];
        shift = {shift[5:0], value};
        return value;
    endfunction

    // Draw bits from runs with a given share of single bits, in tenths
    function automatic logic run_bit(input int single_tenths, input int longest);
        if (run_left == 0) begin
            run_value = !run_value;
            run_left  = $dist_uniform(seed, 0, 9) < single_tenths ? 1 : $dist_uniform(seed, 2, longest);
        end
        run_left--;
        return run_value;
    endfunction

    // Build one word; edge k lies after data k, and edge 15 needs the next word's first bit
    logic [16:0] bits;
    logic [15:0] edges;
    int          skew;
    logic        earlier;
    logic        later;
    logic        prior;

    always @(negedge word_clk)
        if (rst_n) begin
            bits[0] = pending;
            for (int k = 1; k <= 16; k++)
                bits[k] = dead ? 1'b0 : far ? run_bit(5, 16) : shut ? run_bit(2, 3) : prbs_bit();
            for (int k = 0; k < 16; k++) begin
                earlier = bits[k];
                later   = bits[k+1];
                prior   = k == 0 ? bit_older : bits[k-1];
                skew    = (optimum_milli - 1000 * int'(boost)) / 20;
                skew    = (prior == earlier ? skew : -skew) + $dist_normal(seed, 0, 50);
                if (shut || slip || far)
                    skew = $dist_uniform(seed, 0, 1) == 1 ? 1 : -1;
                edges[k] = earlier == later ? earlier : skew > 0 ? earlier : later;
                if (earlier == later && invalid_period > 0) begin
                    steady_seen++;
                    if (steady_seen % invalid_period == 0)
                        edges[k] = !earlier;
                end
            end
            data_word = bits[15:0];
            edge_word = edges;
            bit_older = bits[15];
            pending   = bits[16];
        end

    int failures = 0;
    int changes;
    logic [2:0] history [$];

    task automatic run_case(input string name, input int optimum, input int start,
                            input int decision_count, input int final_code,
                            input bit expect_converged, input bit expect_beyond,
                            input int first_step);
        logic [2:0] code_after_converged;
        int         late_changes;
        logic [3:0] seen;
        optimum_milli = optimum;
        start_code    = start[2:0];
        mode          = 2'd1;
        reload        = 1'b1;
        @(posedge word_clk);
        #1;
        reload = 1'b0;
        history.delete();
        history.push_back(boost);
        late_changes = 0;
        code_after_converged = boost;
        seen = decisions;
        while (decisions < decision_count[3:0] && decisions != 4'd15) begin
            @(posedge word_clk);
            #1;
            if (decisions != seen) begin
                seen = decisions;
                @(posedge word_clk);
                #1;
                history.push_back(boost);
                if (converged && boost != code_after_converged && history.size() > 1)
                    late_changes++;
                if (!converged)
                    code_after_converged = boost;
            end
        end
        $write("adapt_tb: %s, codes", name);
        foreach (history[i])
            $write(" %0d", history[i]);
        $display(", converged %0d, beyond %0d", converged, beyond);
        if (final_code >= 0 && boost != final_code[2:0]) begin
            failures++;
            $display("adapt_tb: miss, %s ends at %0d, expected %0d", name, boost, final_code);
        end
        if (converged != expect_converged || beyond != expect_beyond) begin
            failures++;
            $display("adapt_tb: miss, %s converged %0d beyond %0d", name, converged, beyond);
        end
        if (first_step != 0 && history.size() > 1
                && int'(history[1]) - int'(history[0]) != first_step) begin
            failures++;
            $display("adapt_tb: miss, %s first step %0d, expected %0d",
                     name, int'(history[1]) - int'(history[0]), first_step);
        end
        if (late_changes != 0) begin
            failures++;
            $display("adapt_tb: miss, %s changed code %0d times after converging", name, late_changes);
        end
    endtask

    task automatic start_case(input int optimum, input int start, input logic [1:0] start_mode);
        optimum_milli = optimum;
        start_code    = start[2:0];
        mode          = start_mode;
        reload        = 1'b1;
        @(posedge word_clk);
        #1;
        reload = 1'b0;
    endtask

    // Words until the decision count reaches a value, or the limit
    task automatic wait_decisions(input int count, input int limit, output int words);
        words = 0;
        while (decisions < count[3:0] && words < limit) begin
            @(posedge word_clk);
            #1;
            words++;
        end
    endtask

    // Boost code after each applied decision
    logic [2:0] trail [0:15];

    task automatic follow_decisions(input int count);
        for (int i = 0; i < count; i++) begin
            do @(negedge word_clk); while (!dut.decide);
            @(posedge word_clk);
            #1;
            trail[i] = boost;
        end
    endtask

    // Run locked windows and compare the code after each with the expected trail
    task automatic check_locked(input string name, input string expected);
        int misses;
        mode = 2'd2;
        follow_decisions(expected.len());
        misses = 0;
        $write("adapt_tb: %s, locked codes", name);
        for (int i = 0; i < expected.len(); i++) begin
            $write(" %0d", trail[i]);
            if (trail[i] != expected[i] - "0") misses++;
        end
        $display("");
        if (misses != 0) begin
            failures++;
            $display("adapt_tb: miss, %s locked codes differ from the expected trail in %0d windows",
                     name, misses);
        end
    endtask

    int window_words;
    int after_slip_words;
    int spent;

    initial begin
        repeat (2) @(posedge word_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge word_clk);

        // Under-equalized from code 0: boost rises, then holds after the reversal
        run_case("optimum 3.5 from code 0", 3500, 0, 15, 4, 1'b1, 1'b0, 1);

        // Over-equalized from code 7: boost falls, then holds
        run_case("optimum 3.5 from code 7", 3500, 7, 15, 3, 1'b1, 1'b0, -1);

        // Channel beyond reach: the top code still asks for more
        run_case("optimum 9 from code 0", 9000, 0, 10, 7, 1'b0, 1'b1, 1);

        // Clear the state but keep the code reached, as a restart of the sequencer's own does
        mode = 2'd0;
        clear = 1'b1;
        @(posedge word_clk);
        #1;
        clear = 1'b0;
        $display("adapt_tb: clear at code 7, code %0d, beyond %0d, converged %0d, decisions %0d",
                 boost, beyond, converged, decisions);
        if (boost != 3'd7 || beyond || converged || decisions != 4'd0) begin
            failures++;
            $display("adapt_tb: miss, a clear did not keep code 7 with its state cleared");
        end

        // A shut eye reads inside the margin on its late fractions, but has lost most
        // single bits, so it asks for more boost up to the top code and never converges
        shut = 1'b1;
        run_case("shut eye from code 0", 3500, 0, 9, 7, 1'b0, 1'b1, 1);
        shut = 1'b0;

        // The far channel's shut eye keeps its single bits and reads inside the margin
        // with no invalid edge, but its transitions are sparse, so it climbs to the top
        far = 1'b1;
        run_case("sparse shut eye from code 0", 3500, 0, 9, 7, 1'b0, 1'b1, 1);
        far = 1'b0;

        // Start at the right code: a decision inside the margin converges
        run_case("optimum 3.0 from code 3", 3000, 3, 3, -1, 1'b1, 1'b0, 0);

        // An optimum between two codes: track ends on code 4 from below, and locked operation
        // returns to code 3 on the fourth window that asks for it, then holds it, because a
        // second return may only go down
        run_case("optimum 3.5 from code 0, then locked", 3500, 0, 6, 4, 1'b1, 1'b0, 1);
        check_locked("optimum 3.5 from code 0", "444333333333");

        // From above, track ends on code 3, and locked operation goes up once and back down
        run_case("optimum 3.5 from code 7, then locked", 3500, 7, 5, 3, 1'b1, 1'b0, -1);
        check_locked("optimum 3.5 from code 7", "33344443333333");

        // A locked step on two windows in a row blocks a later return up: converged inside
        // the margin at code 3, then the optimum moves to 2.5, so code 3 reads down and
        // code 2 reads up
        run_case("optimum 3.0 from code 3, then moved", 3000, 3, 3, 3, 1'b1, 1'b0, 0);
        optimum_milli = 2500;
        check_locked("optimum moved to 2.5 at code 3", "322222222");
        optimum_milli = 3500;

        // Three windows toward back_code and one inside the margin start the count again
        run_case("optimum 3.5 from code 0, then interrupted", 3500, 0, 6, 4, 1'b1, 1'b0, 1);
        mode = 2'd2;
        follow_decisions(3);
        optimum_milli = 4000;
        follow_decisions(1);
        optimum_milli = 3500;
        follow_decisions(3);
        $display("adapt_tb: three windows toward code 3, one inside the margin, three more, code %0d",
                 boost);
        if (boost != 3'd4) begin
            failures++;
            $display("adapt_tb: miss, an interrupted run of windows returned to code %0d", boost);
        end
        follow_decisions(1);
        if (boost != 3'd3) begin
            failures++;
            $display("adapt_tb: miss, four windows in a row left the code at %0d", boost);
        end

        // Track windows never return to back_code
        run_case("optimum 3.5 from code 0, more track windows", 3500, 0, 12, 4, 1'b1, 1'b0, 1);

        // Length of one clean track window, for the slip cases
        start_case(3500, 0, 2'd1);
        wait_decisions(1, 1000, window_words);
        $display("adapt_tb: first decision of a clean track after %0d words", window_words);

        // A slipping loop reads inside the margin at any code, but makes no decision
        slip           = 1'b1;
        invalid_period = 40;
        start_case(3500, 0, 2'd1);
        repeat (8 * window_words) @(posedge word_clk);
        #1;
        $display("adapt_tb: slipping loop at code 0, %0d decisions in %0d words, converged %0d, code %0d",
                 decisions, 8 * window_words, converged, boost);
        if (decisions != 4'd0 || converged || boost != 3'd0) begin
            failures++;
            $display("adapt_tb: miss, a slipping loop made decisions");
        end

        // Once the slip ends, the next window is refused as well, then boost rises
        slip           = 1'b0;
        invalid_period = 0;
        wait_decisions(1, 1000, after_slip_words);
        $display("adapt_tb: first decision %0d words after the slip ended", after_slip_words);
        if (2 * after_slip_words < 3 * window_words) begin
            failures++;
            $display("adapt_tb: miss, the window after the slip was not refused");
        end
        wait_decisions(5, 2000, spent);
        if (boost != 3'd4 || !converged || beyond) begin
            failures++;
            $display("adapt_tb: miss, after the slip the code ends at %0d, converged %0d", boost, converged);
        end else
            $display("adapt_tb: after the slip, converged at code 4");

        // Locked windows with invalid edges at 1.4 times below and above one in 256
        invalid_period = 362;
        start_case(3500, 0, 2'd2);
        wait_decisions(2, 2500, spent);
        $display("adapt_tb: locked, one invalid edge in 362, %0d decisions, code %0d", decisions, boost);
        if (decisions != 4'd2 || boost != 3'd2) begin
            failures++;
            $display("adapt_tb: miss, decisions refused at one invalid edge in 362");
        end
        invalid_period = 181;
        start_case(3500, 0, 2'd2);
        repeat (2500) @(posedge word_clk);
        #1;
        $display("adapt_tb: locked, one invalid edge in 181, %0d decisions, code %0d", decisions, boost);
        if (decisions != 4'd0 || boost != 3'd0) begin
            failures++;
            $display("adapt_tb: miss, decisions taken at one invalid edge in 181");
        end
        invalid_period = 0;

        // A slip while adaptation holds, as in check, withdraws convergence
        run_case("optimum 3.5 from code 0, then hold", 3500, 0, 5, 4, 1'b1, 1'b0, 1);
        mode = 2'd0;
        repeat (400) @(posedge word_clk);
        #1;
        if (!converged) begin
            failures++;
            $display("adapt_tb: miss, convergence withdrawn in hold with no slip");
        end
        slip           = 1'b1;
        invalid_period = 40;
        repeat (400) @(posedge word_clk);
        #1;
        $display("adapt_tb: slip in hold, converged %0d", converged);
        if (converged) begin
            failures++;
            $display("adapt_tb: miss, a slip in hold kept convergence");
        end
        slip           = 1'b0;
        invalid_period = 0;

        // A dead line makes no decision
        mode = 2'd1;
        dead = 1'b1;
        reload = 1'b1;
        @(posedge word_clk);
        #1;
        reload = 1'b0;
        repeat (500) @(posedge word_clk);
        #1;
        if (decisions != 4'd0 || converged) begin
            failures++;
            $display("adapt_tb: miss, %0d decisions on a dead line", decisions);
        end else
            $display("adapt_tb: dead line, no decision in 500 words");

        $display("adapt_tb: failures = %0d", failures);
        $finish;
    end

endmodule
