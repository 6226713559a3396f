// Register block
`timescale 1ns / 1ps

module register_block (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    input  logic        lock,
    input  logic        timeout,
    input  logic        pd_en,
    input  logic [2:0]  state,
    input  logic        converged,
    input  logic        beyond,
    input  logic        prbs_sync,
    input  logic [3:0]  decisions,
    input  logic [3:0]  band_code,
    input  logic [8:0]  fine_code,
    input  logic [2:0]  boost_code,
    input  logic [15:0] lock_time,
    input  logic [15:0] prbs_errors,
    input  logic [15:0] prbs_words,
    input  logic [15:0] ring_sum,

    output logic        enable,
    output logic        restart,
    output logic        prbs_enable,
    output logic        prbs_clear_toggle,
    output logic        pattern,
    output logic [2:0]  boost_start,
    output logic [7:0]  gain,
    output logic [15:0] min_transitions,
    output logic        override_band_enable,
    output logic [3:0]  override_band,
    output logic        override_fine_enable,
    output logic [8:0]  override_fine,
    output logic        override_boost_enable,
    output logic [2:0]  override_boost
);

    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] STATUS = 8'h01;
    localparam logic [7:0] BOOST_START = 8'h02;
    localparam logic [7:0] INTEGRAL_GAIN = 8'h03;
    localparam logic [7:0] MIN_TRANSITIONS = 8'h04;
    localparam logic [7:0] OVERRIDE_BAND = 8'h05;
    localparam logic [7:0] OVERRIDE_FINE = 8'h06;
    localparam logic [7:0] OVERRIDE_BOOST = 8'h07;
    localparam logic [7:0] BAND = 8'h08;
    localparam logic [7:0] FINE = 8'h09;
    localparam logic [7:0] BOOST = 8'h0a;
    localparam logic [7:0] LOCK_TIME = 8'h0b;
    localparam logic [7:0] PRBS_ERRORS = 8'h0c;
    localparam logic [7:0] PRBS_WORDS = 8'h0d;
    localparam logic [7:0] RING_COUNT = 8'h0e;

    // Writes
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            enable                <= 1'b1;
            restart               <= 1'b0;
            prbs_enable           <= 1'b1;
            prbs_clear_toggle     <= 1'b0;
            pattern               <= 1'b0;
            boost_start           <= 3'd3;
            gain                  <= 8'd8;
            min_transitions       <= 16'd256;
            override_band_enable  <= 1'b0;
            override_band         <= '0;
            override_fine_enable  <= 1'b0;
            override_fine         <= '0;
            override_boost_enable <= 1'b0;
            override_boost        <= '0;
        end else begin
            restart <= 1'b0;
            if (reg_write)
                case (reg_addr)
                    CONTROL: begin
                        enable      <= reg_wdata[0];
                        restart     <= reg_wdata[1];
                        prbs_enable <= reg_wdata[2];
                        if (reg_wdata[3])
                            prbs_clear_toggle <= ~prbs_clear_toggle;
                        pattern     <= reg_wdata[4];
                    end
                    BOOST_START:     boost_start <= reg_wdata[2:0];
                    INTEGRAL_GAIN:   gain <= reg_wdata[7:0];
                    MIN_TRANSITIONS: min_transitions <= reg_wdata;
                    OVERRIDE_BAND: begin
                        override_band_enable <= reg_wdata[15];
                        override_band        <= reg_wdata[3:0];
                    end
                    OVERRIDE_FINE: begin
                        override_fine_enable <= reg_wdata[15];
                        override_fine        <= reg_wdata[8:0];
                    end
                    OVERRIDE_BOOST: begin
                        override_boost_enable <= reg_wdata[15];
                        override_boost        <= reg_wdata[2:0];
                    end
                    default: ;
                endcase
        end

    // Reads
    always_comb
        case (reg_addr)
            CONTROL:         reg_rdata = {11'd0, pattern, 1'b0, prbs_enable, 1'b0, enable};
            STATUS:          reg_rdata = {decisions, 1'b0, prbs_sync, beyond, converged,
                                          1'b0, state, 1'b0, pd_en, timeout, lock};
            BOOST_START:     reg_rdata = {13'd0, boost_start};
            INTEGRAL_GAIN:   reg_rdata = {8'd0, gain};
            MIN_TRANSITIONS: reg_rdata = min_transitions;
            OVERRIDE_BAND:   reg_rdata = {override_band_enable, 11'd0, override_band};
            OVERRIDE_FINE:   reg_rdata = {override_fine_enable, 6'd0, override_fine};
            OVERRIDE_BOOST:  reg_rdata = {override_boost_enable, 12'd0, override_boost};
            BAND:            reg_rdata = {12'd0, band_code};
            FINE:            reg_rdata = {7'd0, fine_code};
            BOOST:           reg_rdata = {13'd0, boost_code};
            LOCK_TIME:       reg_rdata = lock_time;
            PRBS_ERRORS:     reg_rdata = prbs_errors;
            PRBS_WORDS:      reg_rdata = prbs_words;
            RING_COUNT:      reg_rdata = ring_sum;
            default:         reg_rdata = '0;
        endcase

endmodule
