// Acquisition sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int TIMEOUT_CYCLES = 10000,
    parameter int SETTLE_CYCLES  = 16,
    parameter int TRACK_SETTLE   = 64,
    parameter int TRACK_MINIMUM  = 64,
    parameter int TRACK_LIMIT    = 1060,
    parameter int DECISION_CAP   = 10
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [15:0] min_transitions,
    input  logic        settled,
    input  logic [13:0] ring_count,
    input  logic [15:0] transitions,
    input  logic [15:0] non_transitions,
    input  logic [15:0] invalid_edges,
    input  logic [8:0]  fine_code,
    input  logic        converged,
    input  logic        beyond,
    input  logic [3:0]  decisions,
    output logic [3:0]  band,
    output logic [8:0]  fine,
    output logic        pd_en,
    output logic [1:0]  adapt_mode,
    output logic        clear_toggle,
    output logic        reload_toggle,
    output logic [2:0]  state,
    output logic        lock,
    output logic        timeout,
    output logic [15:0] lock_time,
    output logic [15:0] ring_sum
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] FINE = 3'd2;
    localparam logic [2:0] TRACK = 3'd3;
    localparam logic [2:0] CHECK = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;

    localparam logic [1:0] ADAPT_HOLD = 2'd0;
    localparam logic [1:0] ADAPT_TRACK = 2'd1;
    localparam logic [1:0] ADAPT_LOCKED = 2'd2;

    localparam logic [13:0] BAND_TARGET = 14'd256;
    localparam logic [13:0] FINE_TARGET = 14'd512;
    localparam logic [13:0] LOCK_LOW = 14'd1021;
    localparam logic [13:0] LOCK_HIGH = 14'd1027;

    // Run the band search near the logarithmic centre of the fine DAC, not at mid-scale
    localparam logic [8:0] FINE_START = 9'd224;
    localparam logic [8:0] FINE_TRIAL = 9'd256;
    localparam logic [8:0] FINE_TOP = 9'd511;
    localparam logic [8:0] CHECK_FINE_LOW = 9'd32;
    localparam logic [8:0] CHECK_FINE_HIGH = 9'd479;
    localparam logic [2:0] FINE_LAST_STEP = 3'd6;

    logic [2:0]  step;
    logic        settling;
    logic [4:0]  settle_count;
    logic        measuring;
    logic [8:0]  window_count;
    logic [13:0] ring_start;
    logic [13:0] history [4];
    logic [1:0]  sub_window;
    logic        check_repeat;
    logic        bad_previous;
    logic [10:0] track_elapsed;
    logic [13:0] timeout_count;
    logic [15:0] acquisition_count;

    logic [3:0]  tested_band;
    logic [13:0] tested_count;

    logic [15:0] transitions_previous;
    logic [15:0] non_transitions_previous;
    logic [15:0] invalid_previous;
    logic [15:0] transitions_base;
    logic [15:0] non_transitions_base;
    logic [15:0] invalid_base;

    logic        window_done;
    logic [8:0]  window_length;
    logic [13:0] window_ring;
    logic [13:0] ring_four;
    logic [15:0] window_transitions;
    logic [15:0] window_non_transitions;
    logic [15:0] window_invalid;
    logic [15:0] check_transitions;
    logic [15:0] check_non_transitions;
    logic [15:0] check_invalid;
    logic        frequency_good;
    logic        check_pass;
    logic        window_bad;
    logic        fine_at_rail;
    logic        requested;
    logic        lock_lost;
    logic        acquire;
    logic        timed_out;

    logic [3:0]  band_mask;
    logic [3:0]  band_kept;
    logic [13:0] tested_distance;
    logic [13:0] neighbour_distance;
    logic [8:0]  fine_mask;
    logic [8:0]  fine_kept;

    // Window arithmetic
    assign window_length = state == FINE ? 9'd255 : 9'd127;
    assign window_done   = measuring && window_count == '0;
    assign window_ring   = ring_count - ring_start;
    assign ring_four     = ring_count - history[3];

    assign window_transitions     = transitions - transitions_previous;
    assign window_non_transitions = non_transitions - non_transitions_previous;
    assign window_invalid         = invalid_edges - invalid_previous;
    assign check_transitions      = transitions - transitions_base;
    assign check_non_transitions  = non_transitions - non_transitions_base;
    assign check_invalid          = invalid_edges - invalid_base;

    // Lock tests
    assign frequency_good = ring_four >= LOCK_LOW && ring_four <= LOCK_HIGH;
    assign fine_at_rail   = fine_code == 9'd0 || fine_code == FINE_TOP;

    assign check_pass = frequency_good
        && {2'b00, check_transitions} >= {min_transitions, 2'b00}
        && {check_invalid, 4'd0} < {4'd0, check_non_transitions}
        && fine_code >= CHECK_FINE_LOW && fine_code <= CHECK_FINE_HIGH
        && converged && !beyond;

    assign window_bad = !frequency_good
        || window_transitions < min_transitions
        || {window_invalid, 4'd0} >= {4'd0, window_non_transitions};

    // Binary search steps
    assign band_mask = 4'b1000 >> step;
    assign band_kept = window_ring > BAND_TARGET ? band & ~band_mask : band;
    assign fine_mask = 9'b100000000 >> step;
    assign fine_kept = window_ring > FINE_TARGET ? fine & ~fine_mask : fine;

    assign tested_distance    = tested_count > BAND_TARGET ? tested_count - BAND_TARGET
                                                           : BAND_TARGET - tested_count;
    assign neighbour_distance = window_ring > BAND_TARGET ? window_ring - BAND_TARGET
                                                          : BAND_TARGET - window_ring;

    // Acquisition starts and time-out
    assign requested = restart || (state == IDLE && enable);
    assign lock_lost = state == LOCKED && (fine_at_rail || (window_done && window_bad && bad_previous));
    assign acquire   = requested || lock_lost;
    assign timed_out = state != IDLE && state != LOCKED && timeout_count == TIMEOUT_CYCLES - 1;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state                    <= IDLE;
            band                     <= 4'd8;
            fine                     <= FINE_START;
            pd_en                    <= 1'b0;
            adapt_mode               <= ADAPT_HOLD;
            clear_toggle             <= 1'b0;
            reload_toggle            <= 1'b0;
            lock                     <= 1'b0;
            timeout                  <= 1'b0;
            lock_time                <= '0;
            ring_sum                 <= '0;
            step                     <= '0;
            settling                 <= 1'b0;
            settle_count             <= '0;
            measuring                <= 1'b0;
            window_count             <= '0;
            ring_start               <= '0;
            for (int i = 0; i < 4; i++)
                history[i] <= '0;
            sub_window               <= '0;
            check_repeat             <= 1'b0;
            bad_previous             <= 1'b0;
            track_elapsed            <= '0;
            timeout_count            <= '0;
            acquisition_count        <= '0;
            tested_band              <= '0;
            tested_count             <= '0;
            transitions_previous     <= '0;
            non_transitions_previous <= '0;
            invalid_previous         <= '0;
            transitions_base         <= '0;
            non_transitions_base     <= '0;
            invalid_base             <= '0;
        end else begin

            // Count towards the time-out and the lock time
            if (state == IDLE || state == LOCKED)
                timeout_count <= '0;
            else
                timeout_count <= timeout_count + 14'd1;
            if (state != IDLE && state != LOCKED && acquisition_count != 16'hffff)
                acquisition_count <= acquisition_count + 16'd1;

            // Settle, then count one window
            if (settling) begin
                if (!settled)
                    settle_count <= '0;
                else if (settle_count == SETTLE_CYCLES - 1) begin
                    settling                 <= 1'b0;
                    measuring                <= 1'b1;
                    window_count             <= window_length;
                    ring_start               <= ring_count;
                    track_elapsed            <= '0;
                    sub_window               <= '0;
                    for (int i = 0; i < 4; i++)
                        history[i] <= ring_count;
                    transitions_previous     <= transitions;
                    non_transitions_previous <= non_transitions;
                    invalid_previous         <= invalid_edges;
                    transitions_base         <= transitions;
                    non_transitions_base     <= non_transitions;
                    invalid_base             <= invalid_edges;
                end else
                    settle_count <= settle_count + 5'd1;
            end else if (measuring) begin
                if (window_done) begin
                    window_count             <= window_length;
                    ring_start               <= ring_count;
                    history[0]               <= ring_count;
                    history[1]               <= history[0];
                    history[2]               <= history[1];
                    history[3]               <= history[2];
                    transitions_previous     <= transitions;
                    non_transitions_previous <= non_transitions;
                    invalid_previous         <= invalid_edges;
                end else
                    window_count <= window_count - 9'd1;
            end

            case (state)
                IDLE: ;

                BAND:
                    if (window_done) begin
                        measuring    <= 1'b0;
                        settling     <= 1'b1;
                        settle_count <= '0;
                        step         <= step + 3'd1;

                        // Keep or clear the trial bit, then set the next one
                        if (step < 3'd3)
                            band <= band_kept | (band_mask >> 1);

                        // Measure the other band of the pair around the result
                        else if (step == 3'd3) begin
                            tested_band  <= band;
                            tested_count <= window_ring;
                            if (band_kept != band)
                                band <= band_kept;
                            else if (band != 4'd15)
                                band <= band + 4'd1;
                        end

                        // Keep whichever count is nearer the target
                        else if (neighbour_distance >= tested_distance)
                            band <= tested_band;

                        if (step == 3'd4 || (step == 3'd3 && band_kept == band && band == 4'd15)) begin
                            state <= FINE;
                            step  <= '0;
                            fine  <= FINE_TRIAL;
                        end
                    end

                FINE:
                    if (window_done) begin
                        measuring    <= 1'b0;
                        settling     <= 1'b1;
                        settle_count <= '0;
                        step         <= step + 3'd1;

                        // Keep or clear the trial bit, and after bit 2 start track
                        // Bits 1 and 0 lie inside one ring count of the window, so the
                        // search sets the middle of what they span and leaves them to track.
                        if (step != FINE_LAST_STEP)
                            fine <= fine_kept | (fine_mask >> 1);
                        else begin
                            fine       <= fine_kept | 9'd2;
                            state      <= TRACK;
                            pd_en      <= 1'b1;
                            adapt_mode <= ADAPT_HOLD;
                        end
                    end

                // Hold the window counter, because track ends on the adaptation
                TRACK:
                    if (measuring) begin
                        window_count  <= window_length;
                        track_elapsed <= track_elapsed + 11'd1;

                        // Let the loop pull in before the adaptation counts
                        if (track_elapsed == TRACK_SETTLE - 1)
                            adapt_mode <= ADAPT_TRACK;

                        if ((track_elapsed >= TRACK_SETTLE + TRACK_MINIMUM && converged && !beyond)
                                || decisions >= DECISION_CAP || track_elapsed >= TRACK_LIMIT) begin
                            state        <= CHECK;
                            adapt_mode   <= ADAPT_HOLD;
                            check_repeat <= 1'b0;
                            measuring    <= 1'b0;
                            settling     <= 1'b1;
                            settle_count <= '0;
                        end
                    end

                // Judge the check after its fourth window
                CHECK:
                    if (window_done) begin
                        sub_window <= sub_window + 2'd1;
                        if (sub_window == 2'd3) begin
                            ring_sum <= {2'b00, ring_four};
                            if (check_pass) begin
                                state        <= LOCKED;
                                lock         <= 1'b1;
                                lock_time    <= acquisition_count;
                                timeout      <= 1'b0;
                                adapt_mode   <= ADAPT_LOCKED;
                                bad_previous <= 1'b0;
                            end else if (!check_repeat) begin
                                check_repeat         <= 1'b1;
                                transitions_base     <= transitions;
                                non_transitions_base <= non_transitions;
                                invalid_base         <= invalid_edges;
                            end
                        end
                    end

                // Judge every locked window on the last four
                LOCKED:
                    if (window_done) begin
                        ring_sum     <= {2'b00, ring_four};
                        bad_previous <= window_bad;
                    end

                default: state <= IDLE;
            endcase

            // Restart the search on a second failed check, a time-out or a new acquisition
            // Only a restart asked for through the registers reloads the boost start code. The
            // sequencer's own restarts keep the code reached, so that a second try goes on from
            // where the first one ended instead of repeating it.
            if ((state == CHECK && window_done && sub_window == 2'd3 && !check_pass && check_repeat)
                    || timed_out || acquire) begin
                state        <= BAND;
                band         <= 4'd8;
                fine         <= FINE_START;
                pd_en        <= 1'b0;
                adapt_mode   <= ADAPT_HOLD;
                if (requested)
                    reload_toggle <= ~reload_toggle;
                else
                    clear_toggle <= ~clear_toggle;
                lock         <= 1'b0;
                step         <= '0;
                settling     <= 1'b1;
                settle_count <= '0;
                measuring    <= 1'b0;
            end

            if (timed_out) begin
                timeout       <= 1'b1;
                timeout_count <= '0;
            end

            if (acquire) begin
                acquisition_count <= '0;
                timeout_count     <= '0;
                timeout           <= 1'b0;
            end

            // Idle while disabled
            if (!enable) begin
                state      <= IDLE;
                pd_en      <= 1'b0;
                adapt_mode <= ADAPT_HOLD;
                lock       <= 1'b0;
                settling   <= 1'b0;
                measuring  <= 1'b0;
            end
        end

endmodule
