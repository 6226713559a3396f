// Model runs for the benches

`timescale 1ps/1fs

module run_top;
  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] BOOST_START = 8'h02;
  localparam logic [7:0] INTEGRAL_GAIN = 8'h03;
  localparam logic [7:0] LOCK_TIME = 8'h0B;
  localparam logic [15:0] RESTART = 16'h0007;

  logic rst_n;
  logic [7:0] reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic reg_write;
  logic ref_clk, ck200, word_clk, lock, timeout, pd_en;
  logic [15:0] word;
  logic [3:0] band;
  logic [8:0] fine;
  logic [2:0] boost;

  slice_model dut (.*);
  register_bus bus (.ref_clk(ref_clk), .reg_rdata(reg_rdata), .reg_addr(reg_addr),
                    .reg_wdata(reg_wdata), .reg_write(reg_write));

  // case
  string mode = "lock";
  string channel_name = "14db";
  string bits_file, wave_file;
  real ppm = 0.0;
  int boost_start = 3;
  int code = 3;
  real reference_phase = 0.0;
  real stop_us = 110.0;
  real after_lock_us = 10.0;
  real amplitude = 1.0;
  real ring_scale = 1.0;
  real ramp_low = 1.0;
  real ramp_mid = 1.0;
  real ramp_high = 1.0;
  real ramp_us = 0.0;
  bit ramp = 0;
  real sj_uipp = 0.0;
  real sj_mhz = 1.0;
  real supply_mvpp = 0.0;
  real supply_mhz = 1.0;
  bit supply_from_lock = 0;
  int seed = 1;
  int integral_gain = -1;

  // results
  real start_time = -1.0;
  real ramp_start = -1.0;
  real lock_time = -1.0;
  bit timeout_raised = 0;
  int lock_drops = 0;
  int checked_bits = 0;
  int bit_errors = 0;
  real fine_sum = 0.0;
  int fine_samples = 0;
  bit averaging_locked = 0;
  logic [6:0] checker_state;
  int checker_loaded = 0;
  int k;
  logic [15:0] status;
  logic [15:0] lock_cycles;

  function automatic int channel_number(string name);
    if (name == "14db") return 0;
    if (name == "18db") return 1;
    if (name == "28db") return 2;
    if (name == "42db") return 3;
    $display("ASSERTION run_top: unknown channel %s", name);
    return 0;
  endfunction

  // Set the knobs before the model starts
  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("channel=%s", channel_name));
    void'($value$plusargs("ppm=%f", ppm));
    void'($value$plusargs("boost_start=%d", boost_start));
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("ref_phase=%f", reference_phase));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("after_lock_us=%f", after_lock_us));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("ring_scale=%f", ring_scale));
    ramp = $value$plusargs("ramp_mid=%f", ramp_mid);
    if (ramp != $value$plusargs("ramp_low=%f", ramp_low) ||
        ramp != $value$plusargs("ramp_high=%f", ramp_high) ||
        ramp != $value$plusargs("ramp_us=%f", ramp_us))
      $display("ASSERTION run_top: a ramp needs +ramp_low, +ramp_mid, +ramp_high and +ramp_us");
    else if (ramp && ramp_us <= 0.0)
      $display("ASSERTION run_top: ramp_us must be positive");
    void'($value$plusargs("sj_uipp=%f", sj_uipp));
    void'($value$plusargs("sj_mhz=%f", sj_mhz));
    void'($value$plusargs("supply_mvpp=%f", supply_mvpp));
    void'($value$plusargs("supply_mhz=%f", supply_mhz));
    void'($value$plusargs("supply_from_lock=%d", supply_from_lock));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("integral_gain=%d", integral_gain));
    dut.line.channel = channel_number(channel_name);
    dut.line.ppm = ppm;
    dut.line.amplitude = amplitude;
    dut.line.sj_amplitude_ui = sj_uipp;
    dut.line.sj_frequency_hz = sj_mhz * 1.0e6;
    dut.line.seed = 11 + seed;
    dut.samplers.seed = 23 + seed;
    dut.ring.seed = 37 + seed;
    dut.ring.scale = ring_scale;
    dut.ring.supply_tone_vpp = supply_mvpp * 1.0e-3;
    dut.ring.supply_tone_hz = supply_mhz * 1.0e6;
    // hold the tone off until lock, which sets its start
    if (supply_from_lock) dut.ring.supply_tone_start_s = 1.0;
    dut.reference.phase = reference_phase;
    if (mode == "wave") begin
      dut.run_ring = 0;
      if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("wave=%s", wave_file))
        $display("ASSERTION run_top: wave mode needs +bits=FILE and +wave=FILE");
      else dut.line.load_bits(bits_file);
    end else if (mode != "lock") $display("ASSERTION run_top: unknown mode %s", mode);
    if (boost_start < 0 || boost_start > 7 || code < 0 || code > 7)
      $display("ASSERTION run_top: boost code out of 0 to 7");
  end

  // Write the slicer waveform, 32 points a UI, with no CDR
  task automatic write_wave();
    int file, points, i;
    real step;
    file = $fopen(wave_file, "w");
    if (file == 0) begin
      $display("ASSERTION run_top: cannot write %s", wave_file);
      return;
    end
    step = dut.params.unit_interval_s / 32.0;
    points = 32 * dut.line.file_count;
    for (i = 0; i < points; i++)
      $fdisplay(file, "%.9e %.6e", i * step, dut.line.voltage(i * step, code));
    $fclose(file);
    $display("points = %0d", points);
    $display("bits = %0d", dut.line.file_count);
  endtask

  // Release reset and restart from the boost start code
  initial begin
    rst_n = 0;
    #0.01;
    if (mode == "wave") begin
      write_wave();
      report_checks();
      $finish;
    end

    // hold reset over four reference cycles, however late the reference starts
    #50000;
    repeat (4) @(posedge ref_clk);
    rst_n = 1;
    repeat (4) @(posedge ref_clk);
    if (integral_gain >= 0) bus.write(INTEGRAL_GAIN, integral_gain);
    bus.write(BOOST_START, boost_start);
    bus.write(CONTROL, RESTART);
    start_time = $realtime;
  end

  // Follow lock and time-out
  always @(posedge lock)
    if (start_time >= 0 && lock_time < 0) begin
      lock_time = $realtime;
      if (supply_from_lock) dut.ring.supply_tone_start_s = lock_time * 1.0e-12;
      #1000000 dut.measure_phase = 1;
    end

  always @(negedge lock)
    if (lock_time >= 0) lock_drops++;

  // Ramp the ring table toward the end ratios from the first rise of lock
  initial begin
    #0.01;
    if (ramp && ramp_us > 0.0) begin
      dut.ring.ramp_ratio = '{ramp_low, ramp_mid, ramp_high};
      wait (lock_time >= 0);
      ramp_start = $realtime;
      while ($realtime < ramp_start + ramp_us * 1.0e6) begin
        dut.ring.ramp_fraction = ($realtime - ramp_start) / (ramp_us * 1.0e6);
        #1000;
      end
      dut.ring.ramp_fraction = 1.0;
    end
  end

  always @(posedge timeout)
    if (start_time >= 0) timeout_raised = 1;

  // Check the words after lock against PRBS7 seeded from the first seven bits
  always @(posedge word_clk)
    if (lock_time >= 0 && !$isunknown(word)) begin
      for (k = 0; k < 16; k++) begin
        if (checker_loaded >= 7) begin
          checked_bits++;
          if (word[k] != (checker_state[6] ^ checker_state[5])) bit_errors++;
          checker_state = {checker_state[5:0], checker_state[6] ^ checker_state[5]};
        end else begin
          checker_state = {checker_state[5:0], word[k]};
          checker_loaded++;
        end
      end
    end

  // Average the fine code from 1 us after lock, or over the last 10 us without lock
  always @(posedge word_clk)
    if (start_time >= 0 && !$isunknown(fine)) begin
      if (lock_time >= 0 && $realtime >= lock_time + 1.0e6) begin
        if (!averaging_locked) begin
          fine_sum = 0.0;
          fine_samples = 0;
          averaging_locked = 1;
        end
        fine_sum += fine;
        fine_samples++;
      end else if (lock_time < 0 && $realtime >= (stop_us - 10.0) * 1.0e6) begin
        fine_sum += fine;
        fine_samples++;
      end
    end

  task automatic report_checks();
    $display("assertion_failures = %0d", dut.checks.failures + dut.params.errors);
  endtask

  // Stop at the stop time, or after the stretch that follows lock
  initial begin
    #0.02;
    if (mode == "wave") @(posedge rst_n);
    while ($realtime < stop_us * 1.0e6 &&
           !(lock_time >= 0 && $realtime >= lock_time + after_lock_us * 1.0e6))
      #10000;
    bus.read(STATUS, status);
    bus.read(LOCK_TIME, lock_cycles);
    $display("locked = %0d", lock_time >= 0);
    if (lock_time >= 0) begin
      $display("lock_time_us = %.3f", (lock_time - start_time) * 1.0e-6);
      $display("lock_time_register_us = %.2f", lock_cycles * 0.01);
    end
    $display("timeout_raised = %0d", timeout_raised);
    $display("false_lock = %0d", lock_time >= 0 && bit_errors > 0);
    $display("lock_drops = %0d", lock_drops);
    $display("band = %0d", band);
    $display("boost = %0d", boost);
    $display("fine = %0d", fine);
    if (fine_samples > 0) $display("fine_average = %.3f", fine_sum / fine_samples);
    $display("prbs_errors = %0d", bit_errors);
    $display("prbs_bits = %0d", checked_bits);
    $display("state = %0d", status[6:4]);
    $display("converged = %0d", status[8]);
    $display("beyond = %0d", status[9]);
    $display("decisions = %0d", status[15:12]);
    if (dut.phase_samples > 0) begin
      $display("phase_mean_ui = %.4f", dut.phase_mean_ui());
      $display("phase_rms_ui = %.4f", dut.phase_rms_ui());
    end
    $display("late_votes = %0d", dut.pd.late_count);
    $display("early_votes = %0d", dut.pd.early_count);
    $display("simulated_us = %.3f", $realtime * 1.0e-6);
    if (ramp) $display("ramp_fraction_end = %.6f", dut.ring.ramp_fraction);
    if (supply_mvpp != 0.0) begin
      $display("supply_pushing_pct_per_v = %.6g", dut.ring.supply_pushing_pct_per_v);
      $display("supply_tone_start_us = %.3f", dut.ring.supply_tone_start_s * 1.0e6);
    end
    report_checks();
    $finish;
  end
endmodule
