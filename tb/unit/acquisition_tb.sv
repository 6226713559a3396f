// Acquisition test on a behavioural ring
`timescale 1ps / 1fs

module acquisition_tb;

    // Bench knobs
    real         ppm = 0.0;
    real         ring_scale = 1.0;
    real         reference_phase = 0.0;
    bit          dead = 1'b0;
    int unsigned seed = 5;

    `include "slice_standin.svh"

    // Reference clock with a start phase
    initial begin
        #(reference_phase);
        forever #5000 ref_clk = ~ref_clk;
    end

    function automatic bit line_at(real time_ps);
        real  unit_interval;
        longint index;
        unit_interval = 625.0 / (1.0 + ppm * 1e-6);
        index = longint'($floor(time_ps / unit_interval));
        return dead ? 1'b0 : prbs[index % 127];
    endfunction

    // Ring table: 6.4% a band, 0.1% a fine code about the band search's code 224
    function automatic real ring_mhz(input logic [3:0] band_code, input logic [8:0] fine_code);
        return 250.0 * (1.064 ** band_code) * (1.0 + 0.001 * (real'(fine_code) - 224.0)) * ring_scale;
    endfunction

    // Register read after the falling reference edge
    task automatic read_register(input logic [7:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1000;
        data = reg_rdata;
        reg_addr = 8'h01;
    endtask

    int failures = 0;
    int cases = 0;

    // Check every search window against the bench's own ck200 count
    longint ck200_edges = 0;
    longint edges_at_start;
    int     cycle_at_start;
    int     reference_cycles = 0;
    int     windows = 0;
    int     worst_difference = 0;
    int     difference;

    always @(posedge ck200)
        ck200_edges++;

    // Report the sequencer states of the first acquisition
    logic [2:0] state_seen = 3'd0;
    real        state_start = 0.0;

    always @(posedge ref_clk)
        if (dut.state !== state_seen) begin
            if (cases == 1 && state_seen != 3'd0)
                $display("acquisition_tb: state %0d for %0.2f us", state_seen,
                         ($realtime - state_start) * 1e-6);
            state_seen  = dut.state;
            state_start = $realtime;
        end

    always @(posedge ref_clk) begin
        reference_cycles++;
        if (dut.control.settling && dut.control.settle_count == 5'd15 && dut.control.settled) begin
            edges_at_start = ck200_edges;
            cycle_at_start = reference_cycles;
        end
        if (dut.control.window_done && (dut.state == 3'd1 || dut.state == 3'd2)) begin
            windows++;
            difference = int'(dut.control.window_ring) - int'(ck200_edges - edges_at_start);
            difference = difference < 0 ? -difference : difference;
            if (difference > worst_difference)
                worst_difference = difference;
            if (difference > 2 || reference_cycles - cycle_at_start != (dut.state == 3'd1 ? 128 : 256)) begin
                failures++;
                $display("acquisition_tb: miss, window of %0d cycles counted %0d, bench saw %0d",
                         reference_cycles - cycle_at_start, dut.control.window_ring,
                         ck200_edges - edges_at_start);
            end
        end
    end

    // Restart and wait for lock or time-out, counting reference cycles
    task automatic acquire(input int limit_cycles, output int cycles, output bit locked,
                           output bit timed_out);
        write_register(8'h00, 16'h0007);
        repeat (3) @(posedge ref_clk);
        cycles = 4;
        locked = 1'b0;
        timed_out = 1'b0;
        while (cycles < limit_cycles && !lock) begin
            @(posedge ref_clk);
            cycles++;
            if (timeout)
                timed_out = 1'b1;
        end
        locked = lock;
    endtask

    // Band and fine code nearest the data rate in the bench's own table
    function automatic int nearest_band();
        int  best;
        real error, best_error;
        best = 0;
        best_error = 1e9;
        for (int b = 0; b < 16; b++) begin
            error = ring_mhz(b[3:0], 9'd224) / 400.0 - 1.0;
            error = error < 0 ? -error : error;
            if (error < best_error) begin
                best = b;
                best_error = error;
            end
        end
        return best;
    endfunction

    task automatic case_lock(input string name, input real offset_ppm, input real phase);
        int          cycles;
        bit          locked, timed_out;
        logic [15:0] value;
        logic [15:0] errors_before;
        cases++;
        ppm = offset_ppm;
        acquire(5000, cycles, locked, timed_out);
        read_register(8'h0b, value);
        $display("acquisition_tb: %s, lock %0d after %0.2f us (LOCK_TIME %0d), band %0d fine %0d boost %0d",
                 name, locked, cycles / 100.0, value, band, fine, boost);
        if (!locked || cycles > 5000) begin
            failures++;
            $display("acquisition_tb: miss, %s did not lock within 50 us", name);
            return;
        end
        if (band != nearest_band()) begin
            failures++;
            $display("acquisition_tb: miss, %s chose band %0d, nearest is %0d", name, band, nearest_band());
        end

        // Hold lock for 100 us with no PRBS error
        write_register(8'h00, 16'h000d);
        repeat (10000) begin
            @(posedge ref_clk);
            if (!lock) begin
                failures++;
                $display("acquisition_tb: miss, %s dropped lock at %0t", name, $realtime);
                break;
            end
        end
        read_register(8'h0c, value);
        read_register(8'h0d, errors_before);
        $display("acquisition_tb: %s, %0d PRBS errors in %0d words while locked", name, value, errors_before);
        if (value != 0 || errors_before < 16'd5000) begin
            failures++;
            $display("acquisition_tb: miss, %s PRBS errors %0d in %0d words", name, value, errors_before);
        end
        read_register(8'h0e, value);
        if (value < 16'd1021 || value > 16'd1027) begin
            failures++;
            $display("acquisition_tb: miss, %s ring count %0d", name, value);
        end
    endtask

    // Watch the code ports while overrides are written; at 2000 ppm the word clock slips
    // about 0.9 ns against the reference between writes, so 16 writes see 16 phases
    logic [8:0] fine_allowed [2];
    logic [3:0] band_allowed [2];
    bit         watching = 1'b0;
    int         port_misses = 0;

    always @(fine)
        if (watching && fine !== fine_allowed[0] && fine !== fine_allowed[1]) begin
            port_misses++;
            $display("acquisition_tb: miss, fine port shows %0d between %0d and %0d",
                     fine, fine_allowed[0], fine_allowed[1]);
        end

    always @(band)
        if (watching && band !== band_allowed[0] && band !== band_allowed[1]) begin
            port_misses++;
            $display("acquisition_tb: miss, band port shows %0d between %0d and %0d",
                     band, band_allowed[0], band_allowed[1]);
        end

    task automatic case_overrides();
        logic [8:0]  fine_value;
        logic [3:0]  band_value;
        logic [15:0] value;
        int          steps;
        bit         locked, timed_out;
        cases++;
        write_register(8'h06, 16'h8000 | 16'd255);
        write_register(8'h05, 16'h8000 | 16'd7);
        repeat (50) @(posedge ref_clk);
        fine_allowed = '{9'd255, 9'd255};
        band_allowed = '{4'd7, 4'd7};
        watching = 1'b1;
        for (int phase = 0; phase < 16; phase++) begin
            fine_value = phase[0] ? 9'd255 : 9'd256;
            band_value = phase[0] ? 4'd7 : 4'd8;
            fine_allowed[0] = fine_allowed[1];
            fine_allowed[1] = fine_value;
            band_allowed[0] = band_allowed[1];
            band_allowed[1] = band_value;
            @(negedge ref_clk);
            reg_addr  = 8'h06;
            reg_wdata = 16'h8000 | fine_value;
            reg_write = 1'b1;
            @(negedge ref_clk);
            reg_addr  = 8'h05;
            reg_wdata = 16'h8000 | band_value;
            @(negedge ref_clk);
            reg_write = 1'b0;
            reg_addr  = 8'h01;
            repeat (40) @(posedge ref_clk);
            if (fine !== fine_value || band !== band_value) begin
                port_misses++;
                $display("acquisition_tb: miss, ports show band %0d fine %0d after writing %0d and %0d",
                         band, fine, band_value, fine_value);
            end

            // Read the fine override and the fine code back over all 9 bits
            read_register(8'h06, value);
            if (value !== (16'h8000 | fine_value)) begin
                port_misses++;
                $display("acquisition_tb: miss, OVERRIDE_FINE reads %h after writing %0d", value, fine_value);
            end
            read_register(8'h09, value);
            if (value !== {7'd0, fine_value}) begin
                port_misses++;
                $display("acquisition_tb: miss, FINE reads %0d with the port at %0d", value, fine_value);
            end
        end
        watching = 1'b0;

        // Lock again, hold the fine code one above its own value, then release
        write_register(8'h05, 16'h0000);
        write_register(8'h06, 16'h0000);
        acquire(5000, steps, locked, timed_out);
        fine_value = fine + 9'd1;
        write_register(8'h06, 16'h8000 | fine_value);
        repeat (50) @(posedge ref_clk);
        write_register(8'h06, 16'h0000);
        steps = 0;
        fine_value = fine;
        repeat (200) begin
            @(posedge word_clk);
            if (fine !== fine_value) begin
                if (int'(fine) > int'(fine_value) + 1 || int'(fine_value) > int'(fine) + 1) begin
                    port_misses++;
                    $display("acquisition_tb: miss, fine jumped from %0d to %0d after release",
                             fine_value, fine);
                end
                fine_value = fine;
                steps++;
            end
        end
        $display("acquisition_tb: overrides at 16 phases, %0d port misses, fine moved %0d times in 200 words after release, lock %0d",
                 port_misses, steps, lock);
        if (!lock) begin
            failures++;
            $display("acquisition_tb: miss, lock lost after releasing a fine override one code away");
        end
        failures += port_misses;
    endtask

    task automatic case_no_lock(input string name);
        int cycles;
        bit locked, timed_out;
        cases++;
        acquire(25000, cycles, locked, timed_out);
        $display("acquisition_tb: %s, lock %0d, time-out %0d within 250 us", name, locked, timed_out);
        if (locked || !timed_out) begin
            failures++;
            $display("acquisition_tb: miss, %s locked or gave no time-out", name);
        end
    endtask

    initial begin
        int cycles;
        bit locked, timed_out;
        repeat (20) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);

        case_lock("0 ppm", 0.0, 0.0);
        case_lock("+300 ppm", 300.0, 0.0);
        case_lock("-300 ppm", -300.0, 0.0);
        case_lock("+2000 ppm", 2000.0, 0.0);
        case_lock("-2000 ppm", -2000.0, 0.0);

        ppm = 2000.0;
        case_overrides();

        ppm = 6000.0;
        case_no_lock("+6000 ppm");
        ppm = -6000.0;
        case_no_lock("-6000 ppm");

        ppm = 0.0;
        ring_scale = 0.5;
        case_no_lock("ring too slow for 400 MHz");
        ring_scale = 1.0;

        // Signal lost while locked: lock drops and never returns
        cases++;
        acquire(5000, cycles, locked, timed_out);
        dead = 1'b1;
        cycles = 0;
        while (lock && cycles < 2000) begin
            @(posedge ref_clk);
            cycles++;
        end
        $display("acquisition_tb: dead line, lock dropped after %0.2f us", cycles / 100.0);
        if (lock || cycles > 400) begin
            failures++;
            $display("acquisition_tb: miss, lock held on a dead line");
        end
        cycles = 0;
        timed_out = 1'b0;
        while (cycles < 25000) begin
            @(posedge ref_clk);
            cycles++;
            if (lock) begin
                failures++;
                $display("acquisition_tb: miss, lock rose on a dead line");
                break;
            end
            timed_out |= timeout;
        end
        $display("acquisition_tb: dead line, time-out %0d, no lock in 250 us", timed_out);
        if (!timed_out) begin
            failures++;
            $display("acquisition_tb: miss, no time-out on a dead line");
        end
        dead = 1'b0;

        // Signal lost in track once the adaptation has converged: check must refuse lock
        cases++;
        write_register(8'h00, 16'h0007);
        cycles = 0;
        while (!(dut.state == 3'd3 && dut.status_converged) && cycles < 5000) begin
            @(posedge ref_clk);
            cycles++;
        end
        dead = 1'b1;
        $display("acquisition_tb: line lost in track after convergence at %0.2f us", cycles / 100.0);
        cycles = 0;
        timed_out = 1'b0;
        while (cycles < 15000) begin
            @(posedge ref_clk);
            cycles++;
            if (lock) begin
                failures++;
                $display("acquisition_tb: miss, lock rose %0.2f us after the line was lost", cycles / 100.0);
                break;
            end
            timed_out |= timeout;
        end
        if (!timed_out) begin
            failures++;
            $display("acquisition_tb: miss, no time-out after the line was lost in track");
        end else
            $display("acquisition_tb: line lost in track, no lock and a time-out");
        dead = 1'b0;

        $display("acquisition_tb: %0d search windows, worst count difference %0d", windows, worst_difference);
        $display("acquisition_tb: cases = %0d", cases);
        $display("acquisition_tb: failures = %0d", failures);
        $finish;
    end

endmodule
