// Votes and edge statistics
`timescale 1ns / 1ps

module edge_stats (
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    output logic [15:0] received,
    output logic [4:0]  late_votes,
    output logic [4:0]  early_votes,
    output logic [4:0]  run_end,
    output logic [4:0]  run_end_late,
    output logic [4:0]  isolated,
    output logic [4:0]  isolated_late,
    output logic [4:0]  invalid_count,
    output logic [4:0]  non_transition_count,
    output logic [15:0] transitions,
    output logic [15:0] non_transitions,
    output logic [15:0] invalid_edges
);

    logic [15:0] edges;
    logic [1:0]  previous_data;
    logic        previous_edge;
    logic [17:0] bits;
    logic [15:0] boundary_edge;

    logic [15:0] is_transition;
    logic [15:0] is_late;
    logic [15:0] is_early;
    logic [15:0] is_run_end;
    logic [15:0] is_isolated;
    logic [15:0] is_invalid;

    logic [4:0] transition_count;

    // Register the word and keep the tail of the previous one
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            received      <= '0;
            edges         <= '0;
            previous_data <= '0;
            previous_edge <= 1'b0;
        end else begin
            received      <= data_word;
            edges         <= edge_word;
            previous_data <= received[15:14];
            previous_edge <= edges[15];
        end

    // Classify the 16 bit boundaries
    // An edge sample equal to the earlier bit is an early vote for the clock, and a late
    // crossing for the adaptation, because the data crossed after the edge sampler.
    assign bits          = {received, previous_data};
    assign boundary_edge = {edges[14:0], previous_edge};

    always_comb
        for (int j = 0; j < 16; j++) begin
            is_transition[j] = bits[j+1] != bits[j+2];
            is_late[j]       = is_transition[j] && boundary_edge[j] == bits[j+2];
            is_early[j]      = is_transition[j] && boundary_edge[j] == bits[j+1];
            is_run_end[j]    = is_transition[j] && bits[j] == bits[j+1];
            is_isolated[j]   = is_transition[j] && bits[j] != bits[j+1];
            is_invalid[j]    = !is_transition[j] && boundary_edge[j] != bits[j+1];
        end

    function automatic logic [4:0] ones(input logic [15:0] vector);
        ones = '0;
        for (int i = 0; i < 16; i++)
            ones = ones + {4'd0, vector[i]};
    endfunction

    // Count each class for this word
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            late_votes           <= '0;
            early_votes          <= '0;
            run_end              <= '0;
            run_end_late         <= '0;
            isolated             <= '0;
            isolated_late        <= '0;
            transition_count     <= '0;
            non_transition_count <= '0;
            invalid_count        <= '0;
        end else begin
            late_votes           <= ones(is_late);
            early_votes          <= ones(is_early);
            run_end              <= ones(is_run_end);
            run_end_late         <= ones(is_run_end & is_early);
            isolated             <= ones(is_isolated);
            isolated_late        <= ones(is_isolated & is_early);
            transition_count     <= ones(is_transition);
            non_transition_count <= ones(~is_transition);
            invalid_count        <= ones(is_invalid);
        end

    // Accumulate free-running totals for the reference domain
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            transitions     <= '0;
            non_transitions <= '0;
            invalid_edges   <= '0;
        end else begin
            transitions     <= transitions + {11'd0, transition_count};
            non_transitions <= non_transitions + {11'd0, non_transition_count};
            invalid_edges   <= invalid_edges + {11'd0, invalid_count};
        end

endmodule
