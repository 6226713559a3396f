// Receive slice logic
`timescale 1ns / 1ps

module rx_logic (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        ck200,
    input  logic [7:0]  dw,
    input  logic [7:0]  ew,
    output logic [3:0]  band,
    output logic [8:0]  fine,
    output logic [2:0]  boost,
    output logic        pd_en,
    output logic        word_clk,
    output logic [15:0] word,
    output logic        lock,
    output logic        timeout,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata
);

    localparam int CONTROL_WIDTH = 51;
    localparam int STATUS_WIDTH = 104;
    localparam logic [CONTROL_WIDTH-1:0] CONTROL_RESET =
        {4'd8, 9'd224, 1'b0, 2'd0, 1'b0, 1'b0, 3'd3, 8'd8, 1'b0, 4'd0, 1'b0, 9'd0, 1'b0, 3'd0,
         1'b1, 1'b0, 1'b0};

    // Word clock, from the divider through its own buffer
    logic divider;
    logic word_clock;

    // Domain resets
    logic ck200_rst_n;
    logic word_rst_n;
    logic ref_rst_n;

    reset_sync ck200_reset (.clk(ck200), .rst_n(rst_n), .rst_n_sync(ck200_rst_n));

    // Take the word clock reset from the ck200 reset, because the word clock stands still
    // while the divider is held
    reset_sync word_reset (.clk(word_clock), .rst_n(ck200_rst_n), .rst_n_sync(word_rst_n));
    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));

    // ck200 domain
    logic [15:0] data_word;
    logic [15:0] edge_word;
    logic [13:0] ring_gray;

    word_capture capture (
        .ck200(ck200), .rst_n(ck200_rst_n), .dw(dw), .ew(ew),
        .divider(divider), .data_word(data_word), .edge_word(edge_word)
    );

    // Buffer the word clock for its own tree and, apart, for the port
    clock_buffer word_clock_root (.a(divider), .x(word_clock));
    clock_buffer word_clock_port (.a(divider), .x(word_clk));

    ring_counter counter (.ck200(ck200), .rst_n(ck200_rst_n), .gray(ring_gray));

    // Reference domain signals
    logic        enable;
    logic        restart;
    logic        prbs_enable;
    logic        prbs_clear_toggle;
    logic        pattern;
    logic [2:0]  boost_start;
    logic [7:0]  gain;
    logic [15:0] min_transitions;
    logic        override_band_enable;
    logic [3:0]  override_band;
    logic        override_fine_enable;
    logic [8:0]  override_fine;
    logic        override_boost_enable;
    logic [2:0]  override_boost;

    logic [3:0]  search_band;
    logic [8:0]  search_fine;
    logic        search_pd_en;
    logic [1:0]  adapt_mode;
    logic        clear_toggle;
    logic        clear_send;
    logic        reload_toggle;
    logic        reload_send;
    logic        prbs_clear_send;
    logic [2:0]  state;
    logic [15:0] lock_time;
    logic [15:0] ring_sum;
    logic [13:0] ring_count;
    logic        control_settled;

    logic [CONTROL_WIDTH-1:0] control_send;
    logic [STATUS_WIDTH-1:0]  status_receive;

    logic [15:0] status_transitions;
    logic [15:0] status_non_transitions;
    logic [15:0] status_invalid;
    logic [15:0] status_errors;
    logic [15:0] status_words;
    logic [3:0]  status_band;
    logic [8:0]  status_fine;
    logic [2:0]  status_boost;
    logic        status_pd_en;
    logic        status_converged;
    logic        status_beyond;
    logic [3:0]  status_decisions;
    logic        status_sync;

    // Word clock domain signals
    logic [CONTROL_WIDTH-1:0] control_receive;
    logic [STATUS_WIDTH-1:0]  status_send;

    logic [3:0]  word_band;
    logic [8:0]  word_fine;
    logic        word_pd_en;
    logic [1:0]  word_adapt_mode;
    logic        word_clear_toggle;
    logic        word_reload_toggle;
    logic [2:0]  word_boost_start;
    logic [7:0]  word_gain;
    logic        word_override_band_enable;
    logic [3:0]  word_override_band;
    logic        word_override_fine_enable;
    logic [8:0]  word_override_fine;
    logic        word_override_boost_enable;
    logic [2:0]  word_override_boost;
    logic        word_prbs_enable;
    logic        word_prbs_clear_toggle;
    logic        word_pattern;

    logic        clear;
    logic        reload;
    logic        prbs_clear;
    logic [15:0] received;
    logic [4:0]  late_votes;
    logic [4:0]  early_votes;
    logic [4:0]  run_end;
    logic [4:0]  run_end_late;
    logic [4:0]  isolated;
    logic [4:0]  isolated_late;
    logic [4:0]  invalid_count;
    logic [4:0]  non_transition_count;
    logic [15:0] transitions;
    logic [15:0] non_transitions;
    logic [15:0] invalid_edges;
    logic [8:0]  integral_fine;
    logic [2:0]  adapt_boost;
    logic        converged;
    logic        beyond;
    logic [3:0]  decisions;
    logic [15:0] generated;
    logic        prbs_sync;
    logic [15:0] prbs_errors;
    logic [15:0] prbs_words;

    // Reference to word clock, codes and controls, each clear crossing in a word of its own
    toggle_event clear_event (
        .clk(ref_clk), .rst_n(ref_rst_n), .event_toggle(clear_toggle),
        .bus_settled(control_settled), .send_toggle(clear_send)
    );

    toggle_event reload_event (
        .clk(ref_clk), .rst_n(ref_rst_n), .event_toggle(reload_toggle),
        .bus_settled(control_settled), .send_toggle(reload_send)
    );

    toggle_event prbs_clear_event (
        .clk(ref_clk), .rst_n(ref_rst_n), .event_toggle(prbs_clear_toggle),
        .bus_settled(control_settled), .send_toggle(prbs_clear_send)
    );

    assign control_send = {search_band, search_fine, search_pd_en, adapt_mode, clear_send,
                           reload_send, boost_start, gain, override_band_enable, override_band,
                           override_fine_enable, override_fine, override_boost_enable,
                           override_boost, prbs_enable, prbs_clear_send, pattern};

    toggle_handshake #(
        .WIDTH(CONTROL_WIDTH), .RESET_VALUE(CONTROL_RESET), .ON_CHANGE(1'b1)
    ) control_bus (
        .src_clk(ref_clk), .src_rst_n(ref_rst_n), .src_data(control_send),
        .src_ready(), .src_settled(control_settled),
        .dst_clk(word_clock), .dst_rst_n(word_rst_n), .dst_valid(), .dst_data(control_receive)
    );

    assign {word_band, word_fine, word_pd_en, word_adapt_mode, word_clear_toggle,
            word_reload_toggle, word_boost_start, word_gain, word_override_band_enable, word_override_band,
            word_override_fine_enable, word_override_fine, word_override_boost_enable,
            word_override_boost, word_prbs_enable, word_prbs_clear_toggle,
            word_pattern} = control_receive;

    // Word clock to reference, status snapshot
    assign status_send = {transitions, non_transitions, invalid_edges, prbs_errors, prbs_words,
                          band, fine, boost, pd_en, converged, beyond, decisions, prbs_sync};

    toggle_handshake #(
        .WIDTH(STATUS_WIDTH), .ON_CHANGE(1'b0)
    ) status_bus (
        .src_clk(word_clock), .src_rst_n(word_rst_n), .src_data(status_send),
        .src_ready(), .src_settled(),
        .dst_clk(ref_clk), .dst_rst_n(ref_rst_n), .dst_valid(), .dst_data(status_receive)
    );

    assign {status_transitions, status_non_transitions, status_invalid, status_errors,
            status_words, status_band, status_fine, status_boost, status_pd_en,
            status_converged, status_beyond, status_decisions, status_sync} = status_receive;

    // Word clock domain
    edge_stats statistics (
        .word_clk(word_clock), .rst_n(word_rst_n), .data_word(data_word), .edge_word(edge_word),
        .received(received), .late_votes(late_votes), .early_votes(early_votes),
        .run_end(run_end), .run_end_late(run_end_late), .isolated(isolated),
        .isolated_late(isolated_late), .invalid_count(invalid_count),
        .non_transition_count(non_transition_count), .transitions(transitions),
        .non_transitions(non_transitions), .invalid_edges(invalid_edges)
    );

    integral_path integral (
        .word_clk(word_clock), .rst_n(word_rst_n), .run(word_pd_en), .start_code(word_fine),
        .override(word_override_fine_enable), .override_code(word_override_fine),
        .gain(word_gain), .late_votes(late_votes), .early_votes(early_votes),
        .fine(integral_fine)
    );

    ctle_adapt adaptation (
        .word_clk(word_clock), .rst_n(word_rst_n), .mode(word_adapt_mode), .clear(clear),
        .reload(reload), .start_code(word_boost_start), .override(word_override_boost_enable),
        .override_code(word_override_boost), .run_end(run_end), .run_end_late(run_end_late),
        .isolated(isolated), .isolated_late(isolated_late), .invalid_count(invalid_count),
        .non_transition_count(non_transition_count), .boost(adapt_boost),
        .converged(converged), .beyond(beyond), .decisions(decisions)
    );

    word_control codes (
        .word_clk(word_clock), .rst_n(word_rst_n), .clear_toggle(word_clear_toggle),
        .reload_toggle(word_reload_toggle),
        .prbs_clear_toggle(word_prbs_clear_toggle), .band_search(word_band),
        .override_band_enable(word_override_band_enable), .override_band(word_override_band),
        .pd_en_search(word_pd_en), .fine_code(integral_fine),
        .override_fine_enable(word_override_fine_enable), .override_fine(word_override_fine),
        .boost_code(adapt_boost), .override_boost_enable(word_override_boost_enable),
        .override_boost(word_override_boost), .clear(clear), .reload(reload),
        .prbs_clear(prbs_clear),
        .band(band), .fine(fine), .boost(boost), .pd_en(pd_en)
    );

    prbs7_generator pattern_generator (.word_clk(word_clock), .rst_n(word_rst_n), .pattern(generated));

    prbs7_checker error_checker (
        .word_clk(word_clock), .rst_n(word_rst_n), .enable(word_prbs_enable), .clear(prbs_clear),
        .received(received), .in_sync(prbs_sync), .errors(prbs_errors), .words(prbs_words)
    );

    // Hand the word to the core
    always_ff @(posedge word_clock or negedge word_rst_n)
        if (!word_rst_n)
            word <= '0;
        else
            word <= word_pattern ? generated : received;

    // Reference domain
    ring_count_sync ring_sync (
        .ref_clk(ref_clk), .rst_n(ref_rst_n), .gray(ring_gray), .count(ring_count)
    );

    sequencer control (
        .ref_clk(ref_clk), .rst_n(ref_rst_n), .enable(enable), .restart(restart),
        .min_transitions(min_transitions), .settled(control_settled), .ring_count(ring_count),
        .transitions(status_transitions), .non_transitions(status_non_transitions),
        .invalid_edges(status_invalid), .fine_code(status_fine),
        .converged(status_converged), .beyond(status_beyond), .decisions(status_decisions),
        .band(search_band), .fine(search_fine), .pd_en(search_pd_en), .adapt_mode(adapt_mode),
        .clear_toggle(clear_toggle), .reload_toggle(reload_toggle), .state(state), .lock(lock), .timeout(timeout),
        .lock_time(lock_time), .ring_sum(ring_sum)
    );

    register_block registers (
        .ref_clk(ref_clk), .rst_n(ref_rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_write(reg_write), .reg_rdata(reg_rdata),
        .lock(lock), .timeout(timeout), .pd_en(status_pd_en), .state(state),
        .converged(status_converged), .beyond(status_beyond), .prbs_sync(status_sync),
        .decisions(status_decisions), .band_code(status_band), .fine_code(status_fine),
        .boost_code(status_boost), .lock_time(lock_time), .prbs_errors(status_errors),
        .prbs_words(status_words), .ring_sum(ring_sum),
        .enable(enable), .restart(restart), .prbs_enable(prbs_enable),
        .prbs_clear_toggle(prbs_clear_toggle), .pattern(pattern), .boost_start(boost_start),
        .gain(gain), .min_transitions(min_transitions),
        .override_band_enable(override_band_enable), .override_band(override_band),
        .override_fine_enable(override_fine_enable), .override_fine(override_fine),
        .override_boost_enable(override_boost_enable), .override_boost(override_boost)
    );

endmodule
