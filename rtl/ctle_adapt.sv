// CTLE boost adaptation
`timescale 1ns / 1ps

module ctle_adapt (
    input  logic       word_clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       clear,
    input  logic       reload,
    input  logic [2:0] start_code,
    input  logic       override,
    input  logic [2:0] override_code,
    input  logic [4:0] run_end,
    input  logic [4:0] run_end_late,
    input  logic [4:0] isolated,
    input  logic [4:0] isolated_late,
    input  logic [4:0] invalid_count,
    input  logic [4:0] non_transition_count,
    output logic [2:0] boost,
    output logic       converged,
    output logic       beyond,
    output logic [3:0] decisions
);

    localparam logic [1:0] HOLD = 2'd0;
    localparam logic [1:0] LOCKED = 2'd2;
    localparam logic [11:0] TRACK_QUOTA = 12'd256;
    localparam logic [11:0] LOCKED_QUOTA = 12'd2048;
    localparam logic [3:0]  SETTLE_WORDS = 4'd8;
    localparam logic [15:0] HOLD_BLOCK = 16'd1024;
    localparam logic [1:0]  RETURN_WAIT = 2'd3;

    localparam logic [1:0] NONE = 2'd0;
    localparam logic [1:0] UP = 2'd1;
    localparam logic [1:0] DOWN = 2'd2;

    logic        restart;
    logic [11:0] quota;
    logic [11:0] run_end_total;
    logic [11:0] run_end_late_total;
    logic [11:0] isolated_total;
    logic [11:0] isolated_late_total;
    logic        full;
    logic        flush;

    logic        busy;
    logic        waiting;
    logic [3:0]  settle;
    logic [3:0]  index;
    logic [23:0] run_end_late_shifted;
    logic [23:0] run_end_shifted;
    logic [23:0] isolated_late_shifted;
    logic [11:0] isolated_multiplier;
    logic [11:0] run_end_multiplier;
    logic [23:0] run_end_late_product;
    logic [23:0] isolated_late_product;
    logic [23:0] count_product;
    logic        products_ready;
    logic        compare_ready;
    logic        decide;

    // Random data and PRBS7 end as many runs on a single bit as on two or more, so
    // isolated transitions come about as often as run-end ones. An eye shut by too
    // little boost loses its single bits first: when the run ends fill their quota
    // before the isolated transitions reach half of theirs, the window asks for more
    // boost, whatever its late fractions read.
    logic        isolated_scarce;
    logic        scarce_held;

    // Random data, PRBS7 and scrambled traffic change value at half of their bit boundaries.
    // Behind an eye that a long channel has shut, the slicer follows the slow average of the
    // line and changes at about one boundary in five, with both classes still balanced. A
    // window with fewer transitions than half its non-transitions therefore asks for more
    // boost too.
    logic [15:0] transition_total;
    logic        transitions_sparse;
    logic        sparse_held;

    // A loop that slips sweeps its data samplers across the crossings, so the edge sample
    // between two equal decisions often differs from both. On the model every track window
    // whose phase walked over 1.5 UI read at least 1 invalid edge in 80 non-transitions,
    // and no window on the 14 and 18 dB channels read one, so a window with 1 in 256 or
    // more is taken as a slip. The vote balance does not separate the two, because
    // pull-in biases it as much as a slip does.
    logic [15:0] invalid_total;
    logic [15:0] non_transition_total;
    logic        slipping;
    logic        slip_held;
    logic        slip_previous;
    logic        block_done;

    logic signed [24:0] difference;
    logic        [23:0] count_held;
    logic        up;
    logic        down;
    logic [1:0]  direction;
    logic        at_rail;
    logic [2:0]  target;

    logic [1:0]  last_step;
    logic [1:0]  streak;
    logic        back_valid;
    logic [2:0]  back_code;

    // Locked operation may go back to back_code after four windows in a row that ask for
    // it, so a single marginal track window does not fix the code for good. A return up is
    // allowed only as the first code change of locked operation, and a return down at any
    // time, so two codes that each ask for the other settle on the lower one instead of
    // dithering.
    logic        toward_back;
    logic        return_allowed;
    logic [1:0]  return_count;
    logic        moved_locked;

    assign quota = mode == LOCKED ? LOCKED_QUOTA : TRACK_QUOTA;
    assign restart = clear || reload;
    assign flush   = restart || mode == HOLD || override;

    assign slipping   = invalid_total != '0 && {invalid_total, 8'd0} >= {8'd0, non_transition_total};
    assign transitions_sparse = {transition_total, 1'b0} < {1'b0, non_transition_total};
    assign block_done = flush && non_transition_total >= HOLD_BLOCK;

    // Count invalid edges and transitions over each window, and in blocks in hold
    // Counting in hold goes on through check, so that a slip after convergence still
    // withdraws it before check ends. The totals stop together at half scale, which
    // keeps their ratio.
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            invalid_total        <= '0;
            non_transition_total <= '0;
            transition_total     <= '0;
            slip_held            <= 1'b0;
            slip_previous        <= 1'b0;
            sparse_held          <= 1'b0;
        end else if (restart || block_done || (!flush && ((full && !waiting) || settle != '0))) begin
            invalid_total        <= '0;
            non_transition_total <= '0;
            transition_total     <= '0;
            if (restart) begin
                slip_held     <= 1'b0;
                slip_previous <= 1'b0;
                sparse_held   <= 1'b0;
            end else if (!flush && full && !waiting) begin
                slip_held     <= slipping;
                slip_previous <= slip_held;
                sparse_held   <= transitions_sparse;
            end
        end else if ((flush || !waiting) && !non_transition_total[15]) begin
            invalid_total        <= invalid_total + {11'd0, invalid_count};
            non_transition_total <= non_transition_total + {11'd0, non_transition_count};
            transition_total     <= transition_total + {11'd0, run_end} + {11'd0, isolated};
        end

    // Register the full flag for timing, a class may then take one more word
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n)
            full <= 1'b0;
        else
            full <= !flush && !full && run_end_total >= quota && isolated_total >= quota;

    // Fill both classes to their quota, then hand the counts to the multiplier
    // Counting stops until the decision is applied and the loop has settled on the new
    // code, so that no window mixes two codes.
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            run_end_total         <= '0;
            run_end_late_total    <= '0;
            isolated_total        <= '0;
            isolated_late_total   <= '0;
            busy                  <= 1'b0;
            waiting               <= 1'b0;
            settle                <= '0;
            products_ready        <= 1'b0;
            isolated_scarce       <= 1'b0;
            scarce_held           <= 1'b0;
            index                 <= '0;
            run_end_late_shifted  <= '0;
            run_end_shifted       <= '0;
            isolated_late_shifted <= '0;
            isolated_multiplier   <= '0;
            run_end_multiplier    <= '0;
            run_end_late_product  <= '0;
            isolated_late_product <= '0;
            count_product         <= '0;
        end else begin
            products_ready <= 1'b0;

            if (flush) begin
                run_end_total       <= '0;
                run_end_late_total  <= '0;
                isolated_total      <= '0;
                isolated_late_total <= '0;
                isolated_scarce     <= 1'b0;
                busy                <= 1'b0;
                waiting             <= 1'b0;
                settle              <= SETTLE_WORDS;
            end else if (full && !waiting) begin
                run_end_total         <= '0;
                run_end_late_total    <= '0;
                isolated_total        <= '0;
                isolated_late_total   <= '0;
                isolated_scarce       <= 1'b0;
                scarce_held           <= isolated_scarce;
                busy                  <= 1'b1;
                waiting               <= 1'b1;
                index                 <= '0;
                run_end_late_shifted  <= {12'd0, run_end_late_total};
                run_end_shifted       <= {12'd0, run_end_total};
                isolated_late_shifted <= {12'd0, isolated_late_total};
                isolated_multiplier   <= isolated_total;
                run_end_multiplier    <= run_end_total;
                run_end_late_product  <= '0;
                isolated_late_product <= '0;
                count_product         <= '0;
            end else begin
                if (!waiting && settle == '0) begin
                    if (run_end_total < quota) begin
                        run_end_total      <= run_end_total + {7'd0, run_end};
                        run_end_late_total <= run_end_late_total + {7'd0, run_end_late};
                        if (run_end_total + {7'd0, run_end} >= quota
                                && isolated_total + {7'd0, isolated} < {1'b0, quota[11:1]})
                            isolated_scarce <= 1'b1;
                    end
                    if (isolated_total < quota) begin
                        isolated_total      <= isolated_total + {7'd0, isolated};
                        isolated_late_total <= isolated_late_total + {7'd0, isolated_late};
                    end
                end

                if (settle != '0)
                    settle <= settle - 4'd1;

                if (decide) begin
                    waiting <= 1'b0;
                    settle  <= SETTLE_WORDS;
                end

                // Shift and add, one multiplier bit a cycle
                if (busy) begin
                    if (isolated_multiplier[0]) begin
                        run_end_late_product <= run_end_late_product + run_end_late_shifted;
                        count_product        <= count_product + run_end_shifted;
                    end
                    if (run_end_multiplier[0])
                        isolated_late_product <= isolated_late_product + isolated_late_shifted;
                    run_end_late_shifted  <= run_end_late_shifted << 1;
                    run_end_shifted       <= run_end_shifted << 1;
                    isolated_late_shifted <= isolated_late_shifted << 1;
                    isolated_multiplier   <= isolated_multiplier >> 1;
                    run_end_multiplier    <= run_end_multiplier >> 1;
                    index                 <= index + 4'd1;
                    if (index == 4'd11) begin
                        busy           <= 1'b0;
                        products_ready <= 1'b1;
                    end
                end
            end
        end

    // Compare the late fractions with a margin of 1/16, over two cycles for timing
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            compare_ready <= 1'b0;
            decide        <= 1'b0;
            difference    <= '0;
            count_held    <= '0;
            up            <= 1'b0;
            down          <= 1'b0;
        end else begin
            compare_ready <= products_ready && !flush;
            decide        <= compare_ready && !flush;
            if (products_ready) begin
                difference <= $signed({1'b0, run_end_late_product}) - $signed({1'b0, isolated_late_product});
                count_held <= count_product;
            end
            if (compare_ready) begin
                up   <= scarce_held || sparse_held || (difference <<< 4) > $signed({5'd0, count_held});
                down <= !scarce_held && !sparse_held && -(difference <<< 4) > $signed({5'd0, count_held});
            end
        end

    assign direction  = up ? UP : down ? DOWN : NONE;
    assign at_rail    = (up && boost == 3'd7) || (down && boost == 3'd0);
    assign target     = up ? boost + 3'd1 : boost - 3'd1;

    assign toward_back    = direction != NONE && !at_rail && back_valid && target == back_code;
    assign return_allowed = mode == LOCKED && (!moved_locked || direction == DOWN);

    // Step the code
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            boost      <= 3'd3;
            converged  <= 1'b0;
            beyond     <= 1'b0;
            decisions  <= '0;
            last_step  <= NONE;
            streak     <= NONE;
            back_valid <= 1'b0;
            back_code  <= '0;
            return_count <= '0;
            moved_locked <= 1'b0;

        // Load the start code on a reload alone, a clear keeps the code reached
        end else if (restart) begin
            if (reload)
                boost <= start_code;
            converged  <= 1'b0;
            beyond     <= 1'b0;
            decisions  <= '0;
            last_step  <= NONE;
            streak     <= NONE;
            back_valid <= 1'b0;
            return_count <= '0;
            moved_locked <= 1'b0;
        end else if (override) begin
            boost <= override_code;

        // Withdraw convergence on a slip while adaptation holds
        end else if (block_done && slipping) begin
            converged <= 1'b0;

        // Refuse a decision from a slipping window or from the window after it
        // Once a slip ends, the integral path still pulls the fine code back, and while it
        // does the proportional path holds the phase off the crossing, which biases both
        // late fractions to one side.
        end else if (decide && mode != HOLD && (slip_held || slip_previous)) begin
            return_count <= '0;
            if (mode != LOCKED)
                converged <= 1'b0;

        // Apply the decision
        end else if (decide && mode != HOLD) begin
            if (decisions != 4'd15)
                decisions <= decisions + 4'd1;
            if (up && boost == 3'd7)
                beyond <= 1'b1;

            // Take no marginal decision at the top code as convergence, because a
            // channel beyond reach can read inside the margin there with its eye shut.
            if (direction == NONE) begin
                if (boost != 3'd7)
                    converged <= 1'b1;
                streak <= NONE;
            end else if (!converged) begin
                if (last_step != NONE && direction != last_step) begin
                    converged  <= 1'b1;
                    back_valid <= 1'b1;
                    back_code  <= target;
                end else if (at_rail) begin
                    if (down)
                        converged <= 1'b1;
                end else begin
                    boost     <= target;
                    last_step <= direction;
                end
            end else if (toward_back) begin
                streak <= direction;
                // Return on the fourth window in a row
                if (!return_allowed)
                    return_count <= '0;
                else if (return_count != RETURN_WAIT)
                    return_count <= return_count + 2'd1;
                else begin
                    boost        <= target;
                    last_step    <= direction;
                    back_code    <= boost;
                    streak       <= NONE;
                    return_count <= '0;
                    moved_locked <= 1'b1;
                end
            end else if (streak == direction) begin
                if (!at_rail) begin
                    boost      <= target;
                    last_step  <= direction;
                    back_valid <= 1'b1;
                    back_code  <= boost;
                    streak     <= NONE;
                    if (mode == LOCKED)
                        moved_locked <= 1'b1;
                end
            end else begin
                streak <= direction;
            end

            // Count only an unbroken run of windows toward back_code
            if (!(converged && toward_back))
                return_count <= '0;
        end

endmodule
