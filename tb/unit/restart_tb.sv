// Restarts and the boost code
`timescale 1ps / 1fs

module restart_tb;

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

    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] CHECK = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;

    // Bench knobs
    real         optimum = 4.5;
    bit          dead = 1'b0;
    int unsigned seed = 7;

    always #5000 ref_clk = ~ref_clk;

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

    // Shift a transition that ends a run of two or more bits by 0.05 UI for every code
    // of boost below the optimum, later when under-equalized and earlier when over
    function automatic real crossing_ui(input longint index);
        bit older, earlier, later;
        older   = prbs[(index + 125) % 127];
        earlier = prbs[(index + 126) % 127];
        later   = prbs[index % 127];
        if (earlier == later || older != earlier)
            return 0.0;
        return 0.05 * (optimum - real'($isunknown(boost) ? 3'd3 : boost));
    endfunction

    function automatic bit line_at(real time_ps);
        real    position;
        longint index;
        real    fraction;
        position = time_ps / 625.0;
        index    = longint'($floor(position));
        fraction = position - real'(index);
        if (dead)
            return 1'b0;
        if (fraction < crossing_ui(index))
            return prbs[(index + 126) % 127];
        if (fraction >= 1.0 + crossing_ui(index + 1))
            return prbs[(index + 1) % 127];
        return prbs[index % 127];
    endfunction

    // Ring table: 6.4% a band, 0.1% a fine code about the band search's code 224
    function automatic real ring_mhz(input logic [3:0] band_code, input logic [8:0] fine_code);
        return 250.0 * (1.064 ** band_code) * (1.0 + 0.001 * (real'(fine_code) - 224.0));
    endfunction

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

    int failures = 0;

    task automatic miss(input string message);
        failures++;
        $display("restart_tb: miss, %s", message);
    endtask

    // Record the restarts that the sequencer makes itself
    logic [2:0] state_before = 3'd0;
    bit         written = 1'b0;
    int         own_restarts = 0;
    logic [2:0] boost_at_restart;

    always @(posedge ref_clk)
        if (rst_n) begin
            if (dut.state == BAND && state_before != BAND && state_before != 3'd0 && !written) begin
                own_restarts++;
                boost_at_restart = boost;
                $display("restart_tb: own restart %0d from state %0d at %0.2f us, boost %0d",
                         own_restarts, state_before, $realtime * 1e-6, boost);
            end
            if (dut.state == BAND)
                written = 1'b0;
            state_before = dut.state;
        end

    // Write a boost start code and a restart
    task automatic restart_by_register(input int start_code);
        write_register(8'h02, 16'(start_code));
        written = 1'b1;
        write_register(8'h00, 16'h0007);
    endtask

    // Wait for a state, up to a number of reference cycles
    task automatic wait_state(input logic [2:0] code, input int limit, output bit seen);
        int cycles;
        cycles = 0;
        while (dut.state !== code && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
        seen = dut.state === code;
    endtask

    // Hold the boost port at one code over a number of reference cycles
    task automatic hold_boost(input string what, input logic [2:0] code, input int cycles);
        int changed;
        changed = 0;
        repeat (cycles) begin
            @(posedge ref_clk);
            if (boost !== code)
                changed++;
        end
        if (changed != 0)
            miss($sformatf("%s: boost %0d, expected %0d held", what, boost, code));
        else
            $display("restart_tb: %s: boost %0d held for %0.2f us", what, code, cycles / 100.0);
    endtask

    // Count the boost steps of one try
    int boost_steps = 0;

    always @(boost)
        if (rst_n && !$isunknown(boost))
            boost_steps++;

    logic [2:0] first_code;
    logic [2:0] reached;
    bit         seen;
    int         first_steps;
    int         restarts_before;

    initial begin
        repeat (20) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);

        // Lock from boost 0 on a channel that wants 4 or 5
        restart_by_register(0);
        repeat (100) @(posedge ref_clk);
        first_code  = boost;
        boost_steps = 0;
        wait_state(LOCKED, 6000, seen);
        if (!seen || first_code != 3'd0) begin
            miss($sformatf("first try: lock %0d, start code %0d", seen, first_code));
            $display("restart_tb: failures = %0d", failures);
            $finish;
        end
        reached     = boost;
        first_steps = boost_steps;
        $display("restart_tb: first try locked at %0.2f us, boost 0 to %0d in %0d steps",
                 $realtime * 1e-6, reached, first_steps);
        if (reached < 3'd3)
            miss($sformatf("first try reached boost %0d only", reached));

        // Kill the line: two bad locked windows make the sequencer restart on its own
        dead = 1'b1;
        wait_state(BAND, 1000, seen);
        if (!seen || own_restarts != 1)
            miss($sformatf("no own restart after the line died (state %0d)", dut.state));
        hold_boost("dead line after an own restart", reached, 300);

        // Bring the line back: the second try starts from the code reached
        dead = 1'b0;
        boost_steps = 0;
        wait_state(LOCKED, 6000, seen);
        $display("restart_tb: second try lock %0d at %0.2f us, boost %0d after %0d steps",
                 seen, $realtime * 1e-6, boost, boost_steps);
        if (!seen)
            miss("second try did not lock");
        else if (boost_steps >= first_steps || boost_steps > 1)
            miss($sformatf("second try took %0d steps against %0d on the first", boost_steps,
                           first_steps));

        // A restart written through the register block loads the start code
        optimum = 9.5;
        restart_by_register(1);
        repeat (100) @(posedge ref_clk);
        if (boost !== 3'd1)
            miss($sformatf("boost %0d 1 us after a register restart from start code 1", boost));
        else
            $display("restart_tb: register restart loads start code 1");

        // Beyond reach: the top code fails check twice, and the own restart keeps it
        restarts_before = own_restarts;
        wait_state(CHECK, 6000, seen);
        wait_state(BAND, 2000, seen);
        if (!seen || own_restarts != restarts_before + 1)
            miss($sformatf("no own restart after two failed checks (state %0d, %0d own restarts)",
                           dut.state, own_restarts));
        else if (boost_at_restart !== 3'd7)
            miss($sformatf("first try beyond reach ended at boost %0d", boost_at_restart));
        hold_boost("after two failed checks", 3'd7, 3000);

        // A register restart again loads its start code
        restart_by_register(2);
        repeat (100) @(posedge ref_clk);
        if (boost !== 3'd2)
            miss($sformatf("boost %0d 1 us after a register restart from start code 2", boost));
        else
            $display("restart_tb: register restart loads start code 2");

        $display("restart_tb: %0d own restarts", own_restarts);
        $display("restart_tb: failures = %0d", failures);
        $finish;
    end

endmodule
