// Receive slice stand-in

// Include this file inside a bench module after the bench declares seed. The bench
// supplies line_at and ring_mhz, so each bench keeps its own channel and ring table.

    logic        rst_n = 1'b0;
    logic        ref_clk = 1'b0;
    logic        ck200 = 1'b0;
    logic [7:0]  dw = '0;
    logic [7:0]  ew = '0;
    logic [7:0]  reg_addr = 8'h01;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;

    logic [3:0]  band;
    logic [8:0]  fine;
    logic [2:0]  boost;
    logic        pd_en;
    logic        word_clk;
    logic [15:0] word;
    logic        lock;
    logic        timeout;
    logic [15:0] reg_rdata;

    rx_logic dut (
        .rst_n(rst_n), .ref_clk(ref_clk), .ck200(ck200), .dw(dw), .ew(ew),
        .band(band), .fine(fine), .boost(boost), .pd_en(pd_en),
        .word_clk(word_clk), .word(word), .lock(lock), .timeout(timeout),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
        .reg_rdata(reg_rdata)
    );

    // Transmitted PRBS7, one period
    bit prbs [127];
    initial begin
        logic [6:0] shift;
        shift = 7'h7f;
        for (int n = 0; n < 127; n++) begin
            prbs[n] = shift[6];
            shift = {shift[5:0], shift[5] ^ shift[6]};
        end
    end

    // Ring, samplers, proportional path and demux, one ring period a step
    int  net_votes [3] = '{0, 0, 0};
    bit  data_now [4];
    bit  edge_now [4];
    bit  data_pair [8];
    bit  edge_pair [8];
    bit  last_data = 1'b0;
    bit  last_edge = 1'b0;
    longint periods = 0;

    initial begin
        real frequency;
        real period;
        real start;
        int  net;
        forever begin
            frequency = ring_mhz($isunknown(band) ? 4'd8 : band, $isunknown(fine) ? 9'd224 : fine)
                        * (1.0 + 0.0035 * net_votes[2]);
            period = 1.0e6 / frequency;
            start  = $realtime;

            for (int k = 0; k < 4; k++) begin
                data_now[k] = line_at(start + k * period / 4.0 + $dist_normal(seed, 0, 12));
                edge_now[k] = line_at(start + (k + 0.5) * period / 4.0 + $dist_normal(seed, 0, 12));
            end

            net = 0;
            for (int k = 0; k < 4; k++) begin
                bit prior, after, between;
                prior   = k == 0 ? last_data : data_now[k-1];
                between = k == 0 ? last_edge : edge_now[k-1];
                after   = data_now[k];
                if (prior != after)
                    net += between == after ? 1 : -1;
            end
            net_votes[2] = net_votes[1];
            net_votes[1] = net_votes[0];
            net_votes[0] = pd_en === 1'b1 ? net : 0;

            // Launch the last two whole periods on the falling edge of ck200
            if (periods % 2 == 0)
                ck200 = 1'b1;
            else begin
                ck200 = 1'b0;
                for (int k = 0; k < 8; k++) begin
                    dw[k] = data_pair[k];
                    ew[k] = edge_pair[k];
                end
            end
            for (int k = 0; k < 4; k++) begin
                data_pair[k]   = data_pair[k+4];
                edge_pair[k]   = edge_pair[k+4];
                data_pair[k+4] = data_now[k];
                edge_pair[k+4] = edge_now[k];
            end
            last_data = data_now[3];
            last_edge = edge_now[3];
            periods++;
            #(period);
        end
    end

    // Register access on the falling reference edge
    task automatic write_register(input logic [7:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_addr  = 8'h01;
    endtask
