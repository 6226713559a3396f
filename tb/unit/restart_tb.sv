// Restarts and the boost code
`timescale 1ps / 1fs

module restart_tb;

    // Bench knobs
    real         optimum = 4.5;
    bit          dead = 1'b0;
    int unsigned seed = 7;

    `include "slice_standin.svh"

    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] CHECK = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;

    always #5000 ref_clk = ~ref_clk;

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
