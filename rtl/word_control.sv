// Word clock controls and code bank
`timescale 1ns / 1ps

module word_control (
    input  logic       word_clk,
    input  logic       rst_n,
    input  logic       clear_toggle,
    input  logic       reload_toggle,
    input  logic       prbs_clear_toggle,
    input  logic [3:0] band_search,
    input  logic       override_band_enable,
    input  logic [3:0] override_band,
    input  logic       pd_en_search,
    input  logic [8:0] fine_code,
    input  logic       override_fine_enable,
    input  logic [8:0] override_fine,
    input  logic [2:0] boost_code,
    input  logic       override_boost_enable,
    input  logic [2:0] override_boost,
    output logic       clear,
    output logic       reload,
    output logic       prbs_clear,
    output logic [3:0] band,
    output logic [8:0] fine,
    output logic [2:0] boost,
    output logic       pd_en
);

    logic clear_seen;
    logic reload_seen;
    logic prbs_clear_seen;

    // Turn each toggle into one pulse
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            clear_seen      <= 1'b0;
            reload_seen     <= 1'b0;
            prbs_clear_seen <= 1'b0;
        end else begin
            clear_seen      <= clear_toggle;
            reload_seen     <= reload_toggle;
            prbs_clear_seen <= prbs_clear_toggle;
        end

    assign clear      = clear_toggle != clear_seen;
    assign reload     = reload_toggle != reload_seen;
    assign prbs_clear = prbs_clear_toggle != prbs_clear_seen;

    // Drive every analog code from one bank
    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            band  <= 4'd8;
            fine  <= 9'd224;
            boost <= 3'd3;
            pd_en <= 1'b0;
        end else begin
            band  <= override_band_enable ? override_band : band_search;
            fine  <= override_fine_enable ? override_fine : fine_code;
            boost <= override_boost_enable ? override_boost : boost_code;
            pd_en <= pd_en_search;
        end

endmodule
