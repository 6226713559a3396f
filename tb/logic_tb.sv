// Logic testbench around the slice model

`timescale 1ps/1fs

module logic_tb;
  // registers
  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] BOOST_START = 8'h02;
  localparam logic [7:0] OVERRIDE_BAND = 8'h05;
  localparam logic [7:0] OVERRIDE_FINE = 8'h06;
  localparam logic [7:0] OVERRIDE_BOOST = 8'h07;
  localparam logic [7:0] LOCK_TIME = 8'h0B;
  localparam logic [7:0] PRBS_ERRORS = 8'h0C;
  localparam logic [7:0] PRBS_WORDS = 8'h0D;
  localparam logic [7:0] RING_COUNT = 8'h0E;

  // CONTROL words: enable is bit 0, restart 1, prbs_enable 2, prbs_clear 3
  localparam logic [15:0] RESTART = 16'h000F;
  localparam logic [15:0] CLEAR = 16'h000D;
  localparam logic [15:0] IDLE = 16'h0004;
  localparam logic [15:0] OVERRIDE = 16'h8000;

  // sequencer states in STATUS
  localparam int BAND = 1;
  localparam int TRACK = 3;
  localparam int CHECK = 4;

  // limits
  localparam real US = 1.0e6;
  localparam real LOCK_LIMIT_US = 50.0;
  localparam real TIMEOUT_US = 100.0;
  localparam real DROP_LIMIT_US = 5.0;
  localparam real RAIL_LIMIT_US = 2.0;
  localparam int LOCK_BITS = 16384;
  localparam int SHORT_BITS = 4096;
  localparam int PHASE_BINS = 16;
  localparam int WRITE_LIMIT = 96;
  localparam int LOCKED_DECISIONS = 12;
  localparam int LOCKED_HOLD = 4;
  localparam real LOCKED_LIMIT_US = 75.0;
  localparam real DEAD_LINE_OFFSET_V = 0.02;
  localparam int FINE_START = 224;
  localparam int FINE_TOP = 511;
  localparam real BAND_EDGE_STEPS = 0.45;
  localparam real RAMP_US = 200.0;
  localparam real RAMP_HOLD_US = 20.0;
  // Use the largest hot-over-cold ring ratio at a fixed code of the committed tt parameter
  // files, tests/cases/model_params/tt_105.txt over tt_m40.txt (1.1295 at its worst band).
  localparam real TEMPERATURE_RATIO = 1.130;
  localparam real SLIP_SCALE = 0.95;
  localparam real SLIP_NS = 300.0;

  logic rst_n = 0;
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

  string case_name;
  int failures = 0;
  real start_time = 0.0;

  // Report one failed check
  task automatic fail(string message);
    failures++;
    $display("FAIL %s: %s (at %.3f us)", case_name, message, $realtime / US);
  endtask

  function automatic real since_start_us();
    return ($realtime - start_time) / US;
  endfunction

  // Find the number after a key in a case name
  function automatic int number_after(string text, string key);
    int i, size;
    string part;
    size = key.len();
    for (i = 0; i + size <= text.len(); i++) begin
      part = text.substr(i, i + size - 1);
      if (part == key) begin
        part = text.substr(i + size, text.len() - 1);
        return part.atoi();
      end
    end
    return -1;
  endfunction

  // Follow lock and time-out
  int lock_rises = 0;
  int lock_falls = 0;
  int timeout_rises = 0;
  real lock_rise_time = -1.0;
  real lock_fall_time = -1.0;
  real timeout_time = -1.0;
  bit forbid_lock = 0;
  bit forbid_timeout = 0;
  string forbid_reason;
  int check_rejects = 0;
  int band_entries = 0;
  int track_starts = 0;

  always @(posedge lock) begin
    lock_rises++;
    if (lock_rise_time < 0) lock_rise_time = $realtime;
    if (forbid_lock) fail({"lock rose ", forbid_reason});
    if (track_starts == 0) fail("lock rose with no track start checked");
  end

  always @(negedge lock)
    if (rst_n) begin
      lock_falls++;
      lock_fall_time = $realtime;
    end

  always @(posedge timeout) begin
    timeout_rises++;
    if (timeout_time < 0) timeout_time = $realtime;
    if (forbid_timeout) fail("time-out rose on a channel that must lock");
  end

  // Clear the lock record at a new step of a case
  task automatic mark();
    lock_rises = 0;
    lock_falls = 0;
    timeout_rises = 0;
    lock_rise_time = -1.0;
    lock_fall_time = -1.0;
    timeout_time = -1.0;
    check_rejects = 0;
    band_entries = 0;
  endtask

  // Follow STATUS while the bus idles on it
  int state = -1;
  bit converged = 0;
  bit beyond = 0;
  int decisions = 0;

  always @(posedge ref_clk)
    if (rst_n && reg_addr == STATUS && !$isunknown(reg_rdata)) begin
      if (reg_rdata[6:4] != state) begin
        if (state == CHECK && reg_rdata[6:4] == BAND) check_rejects++;
        if (reg_rdata[6:4] == BAND) band_entries++;
      end
      state = reg_rdata[6:4];
      converged = reg_rdata[8];
      beyond = reg_rdata[9];
      decisions = reg_rdata[15:12];
    end

  // Check the received words against PRBS7 seeded from their own first bits
  bit prbs_on = 0;
  int prbs_loaded = 0;
  int prbs_bits = 0;
  int prbs_errors = 0;
  logic [6:0] prbs_state;

  always @(posedge word_clk)
    if (prbs_on) begin
      if ($isunknown(word)) begin
        fail($sformatf("word %b unknown", word));
        prbs_on = 0;
      end else
        for (int k = 0; k < 16; k++)
          if (prbs_loaded >= 7) begin
            prbs_bits++;
            if (word[k] != (prbs_state[6] ^ prbs_state[5])) prbs_errors++;
            prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
          end else begin
            prbs_state = {prbs_state[5:0], word[k]};
            prbs_loaded++;
          end
    end

  // Watch the code ports on every change
  bit watch_codes = 0;
  logic [3:0] band_allowed [0:1];
  logic [8:0] fine_allowed [0:1];
  logic [2:0] boost_allowed [0:1];
  int code_changes = 0;

  always @(band or fine or boost)
    if (watch_codes) begin
      code_changes++;
      if ($isunknown(band) || $isunknown(fine) || $isunknown(boost))
        fail($sformatf("code ports unknown: band %b fine %b boost %b", band, fine, boost));
      else begin
        if (band !== band_allowed[0] && band !== band_allowed[1])
          fail($sformatf("band %0d, neither %0d nor %0d", band, band_allowed[0], band_allowed[1]));
        if (fine !== fine_allowed[0] && fine !== fine_allowed[1])
          fail($sformatf("fine %0d, neither %0d nor %0d", fine, fine_allowed[0], fine_allowed[1]));
        if (boost !== boost_allowed[0] && boost !== boost_allowed[1])
          fail($sformatf("boost %0d, neither %0d nor %0d", boost, boost_allowed[0], boost_allowed[1]));
      end
    end

  // Report an unknown output once per port
  bit settled = 0;
  bit [7:0] unknown_seen = 0;

  task automatic check_known(int index, string name, bit unknown);
    if (unknown && !unknown_seen[index]) begin
      unknown_seen[index] = 1;
      fail({name, " unknown"});
    end
  endtask

  always @(posedge ref_clk)
    if (settled) begin
      check_known(0, "band", $isunknown(band));
      check_known(1, "fine", $isunknown(fine));
      check_known(2, "boost", $isunknown(boost));
      check_known(3, "pd_en", $isunknown(pd_en));
      check_known(4, "lock", $isunknown(lock));
      check_known(5, "timeout", $isunknown(timeout));
      check_known(6, "word_clk", $isunknown(word_clk));
      check_known(7, "reg_rdata", $isunknown(reg_rdata));
    end

  // Time each register write against the word clock
  real word_rise = -1.0;
  real word_period = 0.0;
  real write_phase = -1.0;

  always @(posedge word_clk) begin
    if (word_rise >= 0) word_period = $realtime - word_rise;
    word_rise = $realtime;
  end

  always @(posedge ref_clk)
    if (reg_write === 1'b1 && word_period > 0)
      write_phase = ($realtime - word_rise) / word_period;

  // Record every boost change
  int boost_trail [0:63];
  real boost_trail_time [0:63];
  int boost_steps = 0;
  bit follow_boost = 0;

  always @(boost)
    if (follow_boost && !$isunknown(boost) && boost_steps < 64) begin
      boost_trail[boost_steps] = boost;
      boost_trail_time[boost_steps] = $realtime;
      boost_steps++;
    end

  // Note when the fine code first reaches a rail
  real rail_time = -1.0;
  int rail_code = -1;
  bit follow_rail = 0;

  always @(fine)
    if (follow_rail && rail_time < 0 && (fine === 9'd0 || fine === 9'd511)) begin
      rail_time = $realtime;
      rail_code = fine;
    end

  // Compare the first fine code of each track with the search result. The fine port follows
  // the integral path through the code bank, so it shows the start code one word after pd_en
  // rises. The sequencer holds its result until the next band search, so reading it then is
  // free of races.
  always @(posedge pd_en)
    if (rst_n) begin
      int result;
      result = dut.logic_top.control.fine;
      @(posedge word_clk);
      @(negedge word_clk);
      track_starts++;
      if (fine !== result[8:0])
        fail($sformatf("track start %0d: fine %0d at the first word, search result %0d",
                       track_starts, fine, result));
      else
        $display("%s: track start %0d from the search result, fine %0d", case_name,
                 track_starts, fine);
    end

  // Release reset and start an acquisition from a boost code
  task automatic release_reset();
    #50000;
    rst_n = 1;
    repeat (4) @(posedge ref_clk);
    settled = 1;
  endtask

  task automatic restart(int boost_code);
    bit dropped;
    real stop;
    bus.write(BOOST_START, boost_code);
    bus.write(CONTROL, RESTART);
    start_time = $realtime;
    wait_unlock(1.0, dropped);
    if (!dropped) fail("lock held 1 us after a restart");
    // the restart loads the boost start code, long before adaptation may move it
    stop = start_time + 1.0 * US;
    while (boost !== boost_code[2:0] && $realtime < stop) @(posedge ref_clk);
    if (boost !== boost_code[2:0])
      fail($sformatf("boost %0d 1 us after a restart from boost start %0d", boost, boost_code));
    mark();
  endtask

  // Wait for a condition on the reference clock, up to a bound in microseconds from now
  task automatic wait_lock(real bound_us, output bit seen);
    real stop;
    stop = $realtime + bound_us * US;
    while (lock !== 1'b1 && $realtime < stop) @(posedge ref_clk);
    seen = lock === 1'b1;
  endtask

  task automatic wait_unlock(real bound_us, output bit seen);
    real stop;
    stop = $realtime + bound_us * US;
    while (lock !== 1'b0 && $realtime < stop) @(posedge ref_clk);
    seen = lock === 1'b0;
  endtask

  task automatic wait_state(int code, real bound_us, output bit seen);
    real stop;
    stop = $realtime + bound_us * US;
    while (state != code && $realtime < stop) @(posedge ref_clk);
    seen = state == code;
  endtask

  // Acquire and require lock within the lock limit
  task automatic acquire(int boost_code, output bit locked);
    restart(boost_code);
    forbid_timeout = 1;
    wait_lock(LOCK_LIMIT_US, locked);
    if (!locked) begin
      fail($sformatf("no lock within %.0f us (state %0d, band %0d fine %0d boost %0d)",
                     LOCK_LIMIT_US, state, band, fine, boost));
      return;
    end
    $display("%s: lock at %.2f us, band %0d fine %0d boost %0d", case_name, since_start_us(),
             band, fine, boost);
  endtask

  // Compare the lock time register with the rise seen on the port
  task automatic check_lock_time();
    logic [15:0] cycles;
    real seen_us;
    repeat (32) @(posedge ref_clk);
    bus.read(LOCK_TIME, cycles);
    seen_us = (lock_rise_time - start_time) / US;
    if ($isunknown(cycles) || (cycles * 0.01 - seen_us > 0.1) || (seen_us - cycles * 0.01 > 0.1))
      fail($sformatf("LOCK_TIME reads %0d cycles against %.3f us on the port", cycles, seen_us));
  endtask

  // Count PRBS7 errors over a number of bits while lock must hold
  task automatic count_bits(int bits, output bit clean);
    logic [15:0] errors, words;
    real stop;
    int falls;
    falls = lock_falls;
    bus.write(CONTROL, CLEAR);
    prbs_loaded = 0;
    prbs_bits = 0;
    prbs_errors = 0;
    prbs_on = 1;
    stop = $realtime + (bits / 1.6e9 + 2.0e-6) * 1.0e12;
    while (prbs_bits < bits && $realtime < stop && lock === 1'b1) @(posedge ref_clk);
    prbs_on = 0;
    repeat (32) @(posedge ref_clk);
    bus.read(PRBS_ERRORS, errors);
    bus.read(PRBS_WORDS, words);
    $display("%s: %0d bits after lock, %0d errors; checker %0d words, %0d errors", case_name,
             prbs_bits, prbs_errors, words, errors);
    clean = 0;
    if (lock_falls != falls) fail("lock dropped while bits were counted");
    else if (prbs_bits < bits) fail($sformatf("%0d of %0d bits counted", prbs_bits, bits));
    else if (prbs_errors != 0) fail($sformatf("%0d errors in %0d bits", prbs_errors, prbs_bits));
    else if ($isunknown(errors) || $isunknown(words) || errors != 0 || words < bits / 32)
      fail($sformatf("PRBS checker reads %0d errors in %0d words", errors, words));
    else clean = 1;
  endtask

  // Kill the line and forbid lock from then on. The slicer inputs rest 20 mV above every
  // sampler threshold, so every sample is equal, as on a dead line whose CTLE settles at its
  // own offset. A line at exactly 0 V would give the fixed pattern of the sampler offsets,
  // whose invalid edges check refuses anyway.
  real cut_time = -1.0;

  task automatic cut_line();
    cut_time = $realtime;
    dut.line.amplitude = 0.0;
    for (int p = 0; p < 8; p++) dut.params.sampler_offset_v[p] -= DEAD_LINE_OFFSET_V;
    forbid_lock = 1;
    forbid_reason = "on a dead line";
    $display("%s: line cut at %.2f us", case_name, $realtime / US);
  endtask

  // Wait until a refused acquisition is decided: check refused twice, or the time-out
  task automatic wait_refusal(real bound_us);
    real stop;
    stop = $realtime + bound_us * US;
    while (check_rejects == 0 && timeout_rises == 0 && $realtime < stop) @(posedge ref_clk);
    if (check_rejects == 0 && timeout_rises == 0)
      fail($sformatf("neither a refused check nor a time-out within %.0f us", bound_us));
    else
      $display("%s: %0d refused checks, %0d time-outs, %0d band entries by %.2f us", case_name,
               check_rejects, timeout_rises, band_entries, since_start_us());
  endtask

  // Lock at a ppm offset and hold it error-free
  task automatic case_lock();
    bit locked, clean;
    release_reset();
    acquire(3, locked);
    if (!locked) return;
    check_lock_time();
    count_bits(LOCK_BITS, clean);
  endtask

  // Restart by register while locked and lock again
  task automatic case_reacquire();
    bit locked, clean, searching;
    release_reset();
    acquire(3, locked);
    if (!locked) return;
    count_bits(SHORT_BITS, clean);
    forbid_timeout = 0;
    restart(3);
    wait_state(BAND, 1.0, searching);
    if (!searching) fail("no band search 1 us after a restart");
    forbid_timeout = 1;
    wait_lock(LOCK_LIMIT_US, locked);
    if (!locked) begin
      fail($sformatf("no lock within %.0f us of the restart", LOCK_LIMIT_US));
      return;
    end
    $display("%s: lock again at %.2f us after the restart", case_name, since_start_us());
    check_lock_time();
    count_bits(SHORT_BITS, clean);
  endtask

  // Calibration that can't succeed: time-out and never lock
  task automatic case_unreachable(int boost_code);
    real stop;
    release_reset();
    restart(boost_code);
    forbid_lock = 1;
    forbid_reason = "where calibration can't succeed";
    stop = $realtime + (TIMEOUT_US + 5.0) * US;
    while (timeout_rises == 0 && $realtime < stop) @(posedge ref_clk);
    if (timeout_rises == 0) fail($sformatf("no time-out within %.0f us", TIMEOUT_US + 5.0));
    else $display("%s: time-out at %.2f us, band %0d fine %0d boost %0d, beyond %0d", case_name,
                  since_start_us(), band, fine, boost, beyond);
    repeat (100) @(posedge ref_clk);
  endtask

  // Lock from boost code 0
  task automatic case_boost_zero();
    bit locked, clean;
    release_reset();
    acquire(0, locked);
    if (!locked) return;
    count_bits(SHORT_BITS, clean);
  endtask

  // Lock once to find the converged code, then restart from it
  task automatic case_boost_converged();
    bit locked, clean;
    int code;
    release_reset();
    acquire(3, locked);
    if (!locked) return;
    code = boost;
    $display("%s: converged code %0d", case_name, code);
    forbid_timeout = 0;
    acquire(code, locked);
    if (!locked) return;
    count_bits(SHORT_BITS, clean);
  endtask

  // Cut the line while locked: lock drops and is not granted again
  task automatic case_loss_locked();
    bit locked, clean, dropped;
    release_reset();
    acquire(3, locked);
    if (!locked) return;
    count_bits(SHORT_BITS, clean);
    forbid_timeout = 0;
    cut_line();
    mark();
    wait_unlock(DROP_LIMIT_US, dropped);
    if (!dropped) fail($sformatf("lock held %.0f us after the line was cut", DROP_LIMIT_US));
    else $display("%s: lock dropped %.2f us after the cut", case_name,
                  (lock_fall_time - cut_time) / US);
    wait_refusal(TIMEOUT_US + 10.0);
  endtask

  // Cut the line once track has converged: check must refuse
  task automatic case_loss_track();
    real stop;
    release_reset();
    restart(0);
    follow_boost = 1;
    stop = $realtime + LOCK_LIMIT_US * US;
    while (!(converged && (state == TRACK || state == CHECK)) && lock !== 1'b1 && $realtime < stop)
      @(posedge ref_clk);
    if (!(converged && lock !== 1'b1)) begin
      fail($sformatf("no converged track before lock or %.0f us", LOCK_LIMIT_US));
      return;
    end
    $display("%s: converged in state %0d at boost %0d after %0d decisions, %.2f us", case_name,
             state, boost, decisions, since_start_us());
    cut_line();
    mark();
    wait_refusal(TIMEOUT_US + 10.0);
  endtask

  // Cut the line and restart by register: check must refuse
  task automatic case_dead_reacquire();
    bit locked;
    release_reset();
    acquire(3, locked);
    if (!locked) return;
    forbid_timeout = 0;
    cut_line();
    restart(3);
    wait_refusal(TIMEOUT_US + 10.0);
  endtask

  // Write one override field at every word clock phase, both ways
  task automatic sweep_override(logic [7:0] address, int field, int first, int second);
    bit [PHASE_BINS-1:0] covered [0:1];
    int writes, value, direction, bin, wait_cycles;
    real predicted;
    logic [8:0] shown;
    covered[0] = 0;
    covered[1] = 0;
    writes = 0;
    value = first;
    while ((covered[0] & covered[1]) != {PHASE_BINS{1'b1}} && writes < WRITE_LIMIT) begin
      value = value == first ? second : first;
      direction = value == second ? 0 : 1;

      // allow the old and the new value while the write crosses
      case (field)
        0: band_allowed[1] = value;
        1: fine_allowed[1] = value;
        default: boost_allowed[1] = value;
      endcase

      // wait for a reference edge whose write lands in a phase not yet written this way
      wait_cycles = 0;
      do begin
        @(posedge ref_clk);
        predicted = ($realtime + 10000.0 - word_rise) / word_period;
        bin = $rtoi((predicted - $floor(predicted)) * PHASE_BINS);
        wait_cycles++;
      end while (covered[direction][bin] && wait_cycles < 64);
      bus.write(address, OVERRIDE | value);
      writes++;
      bin = $rtoi(write_phase * PHASE_BINS);
      if (bin >= 0 && bin < PHASE_BINS) covered[direction][bin] = 1;

      // wait for the port to show it, then allow the new value alone
      wait_cycles = 0;
      do begin
        @(posedge ref_clk);
        shown = field == 0 ? band : field == 1 ? fine : boost;
        wait_cycles++;
      end while (shown !== value && wait_cycles < 64);
      if (shown !== value) fail($sformatf("override %0h to %0d not shown after 64 cycles",
                                          address, value));
      case (field)
        0: band_allowed[0] = value;
        1: fine_allowed[0] = value;
        default: boost_allowed[0] = value;
      endcase
    end
    $display("%s: register %0h, %0d writes, phases %b up and %b down", case_name, address,
             writes, covered[0], covered[1]);
    if ((covered[0] & covered[1]) != {PHASE_BINS{1'b1}})
      fail($sformatf("register %0h written at %0d and %0d of %0d word clock phases", address,
                     $countones(covered[0]), $countones(covered[1]), PHASE_BINS));
  endtask

  // Overrides at every reference-to-word phase show only the old or the new code
  task automatic case_overrides();
    int wait_cycles;
    release_reset();
    bus.write(CONTROL, IDLE);

    // run the ring near 373 MHz so the word clock walks across the reference
    dut.ring.scale = 372.7e6 / (dut.ring.table_hz[7][255] * dut.params.ring_correction);
    bus.write(OVERRIDE_BAND, OVERRIDE | 7);
    bus.write(OVERRIDE_FINE, OVERRIDE | 255);
    bus.write(OVERRIDE_BOOST, OVERRIDE | 3);
    wait_cycles = 0;
    while (!(band === 7 && fine === 255 && boost === 3) && wait_cycles < 64) begin
      @(posedge ref_clk);
      wait_cycles++;
    end
    if (!(band === 7 && fine === 255 && boost === 3)) begin
      fail($sformatf("overrides not shown: band %0d fine %0d boost %0d", band, fine, boost));
      return;
    end
    band_allowed[0] = 7;
    band_allowed[1] = 7;
    fine_allowed[0] = 255;
    fine_allowed[1] = 255;
    boost_allowed[0] = 3;
    boost_allowed[1] = 3;
    code_changes = 0;
    watch_codes = 1;
    sweep_override(OVERRIDE_BAND, 0, 7, 8);
    sweep_override(OVERRIDE_FINE, 1, 255, 256);
    sweep_override(OVERRIDE_BOOST, 2, 3, 4);
    watch_codes = 0;
    $display("%s: %0d code changes watched", case_name, code_changes);
  endtask

  // Ring offset from the reference: lock at 2000 ppm, none at 6000 ppm
  task automatic case_offset(int ppm);
    bit locked, clean;
    logic [15:0] count;
    release_reset();
    if (ppm <= 2000 && ppm >= -2000) begin
      acquire(3, locked);
      if (!locked) return;
      count_bits(SHORT_BITS * 2, clean);
      bus.read(RING_COUNT, count);
      $display("%s: ring count %0d", case_name, count);
      return;
    end
    restart(3);
    forbid_lock = 1;
    forbid_reason = "with the ring beyond the frequency window";
    wait_refusal(TIMEOUT_US + 10.0);
    bus.read(RING_COUNT, count);
    $display("%s: ring count %0d", case_name, count);
  endtask

  // Drift the ring until the fine code rails: lock must drop there
  task automatic case_fine_rail();
    bit locked, clean, dropped, upward;
    int distance;
    real stop, step;
    release_reset();
    acquire(3, locked);
    if (!locked) return;
    count_bits(SHORT_BITS, clean);
    forbid_timeout = 0;
    upward = fine > FINE_TOP / 2;
    follow_rail = 1;
    mark();
    stop = $realtime + 120.0 * US;

    // Move the ring table 0.1% every 0.25 us, then 0.01% every 0.5 us for the last four
    // codes, so the rail is reached with the loop still in lock and only the rail test
    // can drop it.
    while (rail_time < 0 && lock === 1'b1 && $realtime < stop) begin
      distance = upward ? FINE_TOP - fine : fine;
      step = distance > 4 ? 0.001 : 0.0001;
      dut.ring.scale = dut.ring.scale * (upward ? 1.0 - step : 1.0 + step);
      repeat (distance > 4 ? 25 : 50) @(posedge ref_clk);
    end
    if (rail_time < 0) begin
      fail($sformatf("fine code %0d not at a rail (lock %b, scale %.4f)", fine, lock,
                     dut.ring.scale));
      return;
    end
    $display("%s: fine code %0d at %.2f us, ring scale %.4f", case_name, rail_code,
             rail_time / US, dut.ring.scale);
    if (lock_falls > 0 && lock_fall_time < rail_time) begin
      fail("lock dropped before the fine code reached a rail");
      return;
    end
    wait_unlock(RAIL_LIMIT_US, dropped);
    if (!dropped) fail($sformatf("lock held %.1f us with the fine code at a rail", RAIL_LIMIT_US));
    wait_state(BAND, 1.0, dropped);
    if (!dropped) fail("no band search after the fine code reached a rail");
    else $display("%s: band search %.2f us after the rail", case_name,
                  ($realtime - rail_time) / US);
  endtask

  // Follow the adaptation's windows, applied and refused
  int track_applied = 0;
  int track_refused = 0;
  int locked_applied = 0;

  always @(posedge dut.logic_top.adaptation.word_clk)
    if (dut.logic_top.adaptation.decide && dut.logic_top.adaptation.mode != 2'd0) begin
      if (dut.logic_top.adaptation.slip_held || dut.logic_top.adaptation.slip_previous) begin
        if (dut.logic_top.adaptation.mode == 2'd1) track_refused++;
      end else if (dut.logic_top.adaptation.mode == 2'd1) track_applied++;
      else locked_applied++;
    end

  // Adapt from a start code: one turn at most before lock, the two returns of locked
  // operation at most after it, and a code held at the end
  task automatic case_adapt(int boost_code);
    bit locked;
    int first_decisions, direction, turns_track, turns_locked, change, i, counted;
    real stop, settled_time;
    release_reset();
    follow_boost = 1;
    boost_steps = 0;
    acquire(boost_code, locked);
    if (!locked) return;

    // run the locked decisions, the last four to show the final code
    first_decisions = locked_applied;
    counted = 0;
    stop = $realtime + LOCKED_LIMIT_US * US;
    settled_time = -1.0;
    while (counted < LOCKED_DECISIONS && lock === 1'b1 && $realtime < stop) begin
      @(posedge ref_clk);
      counted = locked_applied - first_decisions;
      if (settled_time < 0 && counted > LOCKED_DECISIONS - LOCKED_HOLD)
        settled_time = $realtime;
    end

    // let the last decision reach the boost port
    repeat (100) @(posedge ref_clk);
    $display("%s: %0d decisions after lock by %.2f us", case_name, counted, since_start_us());
    if (lock !== 1'b1) fail("lock dropped during adaptation");
    else if (counted < LOCKED_DECISIONS)
      fail($sformatf("%0d locked decisions within %.0f us", counted, LOCKED_LIMIT_US));

    // walk the trail of codes
    direction = 0;
    turns_track = 0;
    turns_locked = 0;
    for (i = 0; i < boost_steps; i++) begin
      change = boost_trail[i] - (i == 0 ? boost_code : boost_trail[i - 1]);
      $display("%s: boost %0d at %.2f us", case_name, boost_trail[i],
               (boost_trail_time[i] - start_time) / US);
      if (change * direction < 0) begin
        if (boost_trail_time[i] < lock_rise_time) turns_track++;
        else turns_locked++;
      end
      if (change != 0) direction = change;
      if (settled_time >= 0 && boost_trail_time[i] > settled_time)
        fail($sformatf("boost moved to %0d in the last %0d locked decisions", boost_trail[i],
                       LOCKED_HOLD));
    end
    if (turns_track > 1) fail($sformatf("boost turned %0d times before lock", turns_track));
    if (turns_locked > 2) fail($sformatf("boost turned %0d times in lock", turns_locked));
  endtask


  // Slow the ring by 5% for 300 ns after the first track decision from code 7, so that the
  // loop slips and two windows are refused on top of the eight decisions down to code 0
  task automatic case_adapt_slip();
    bit locked, clean;
    real kept, stop;
    release_reset();
    follow_boost = 1;
    boost_steps = 0;
    restart(7);
    forbid_timeout = 1;
    stop = $realtime + LOCK_LIMIT_US * US;
    while (track_applied == 0 && $realtime < stop) @(posedge ref_clk);
    if (track_applied == 0) begin
      fail("no track decision");
      return;
    end
    kept = dut.ring.scale;
    dut.ring.scale = kept * SLIP_SCALE;
    #(SLIP_NS * 1000.0);
    dut.ring.scale = kept;
    $display("%s: ring %.0f%% slow for %.0f ns after the first track decision, %.2f us", case_name,
             100.0 * (1.0 - SLIP_SCALE), SLIP_NS, since_start_us());
    wait_lock(LOCK_LIMIT_US - since_start_us(), locked);
    $display("%s: %0d track decisions applied, %0d refused", case_name, track_applied, track_refused);
    if (!locked) begin
      fail($sformatf("no lock within %.0f us (state %0d, boost %0d)", LOCK_LIMIT_US, state, boost));
      return;
    end
    $display("%s: lock at %.2f us, band %0d fine %0d boost %0d", case_name, since_start_us(),
             band, fine, boost);
    if (track_refused == 0) fail("no track window refused, so the case shows no extra window");
    if (track_applied + track_refused <= 8)
      fail($sformatf("%0d track windows, not more than the eight decisions from code 7",
                     track_applied + track_refused));
    if (check_rejects != 0) fail("check refused before lock");
    count_bits(SHORT_BITS, clean);
  endtask

  // Move the ring table along its ramp while the flag is set
  bit ramping = 0;
  real ramp_begin = -1.0;
  int fine_lowest = FINE_TOP;
  int fine_highest = 0;

  always @(posedge ref_clk)
    if (ramping) begin
      dut.ring.ramp_fraction = ($realtime - ramp_begin) / (RAMP_US * US);
      if (dut.ring.ramp_fraction >= 1.0) begin
        dut.ring.ramp_fraction = 1.0;
        ramping = 0;
      end
    end

  always @(fine)
    if (ramp_begin >= 0 && !$isunknown(fine)) begin
      if (fine < fine_lowest) fine_lowest = fine;
      if (fine > fine_highest) fine_highest = fine;
    end

  // Land the search half a band step off the search code, then run the whole temperature move
  task automatic case_ramp_band_edge();
    bit locked, clean;
    int chosen, bits;
    real error, best, step_ratio, landed_steps;
    release_reset();

    // find the band nearest 400 MHz at the search code, then put 400 MHz 0.45 steps below it
    chosen = 0;
    best = 1.0e9;
    for (int b = 0; b < 15; b++) begin
      error = $ln(dut.ring.table_hz[b][FINE_START] * dut.params.ring_correction / 400.0e6);
      if (error < 0) error = -error;
      if (error < best) begin
        best = error;
        chosen = b;
      end
    end
    step_ratio = dut.ring.table_hz[chosen + 1][FINE_START] / dut.ring.table_hz[chosen][FINE_START];
    dut.ring.scale = 400.0e6 * $exp(BAND_EDGE_STEPS * $ln(step_ratio)) /
                     (dut.ring.table_hz[chosen][FINE_START] * dut.params.ring_correction);
    $display("%s: ring scale %.4f, band %0d at fine %0d is %.3f band steps fast", case_name,
             dut.ring.scale, chosen, FINE_START, BAND_EDGE_STEPS);

    acquire(3, locked);
    if (!locked) return;
    landed_steps = $ln(dut.ring.table_hz[band][FINE_START] / dut.ring.table_hz[band][fine]) /
                   $ln(step_ratio);
    $display("%s: search landed %.3f band steps from fine %0d", case_name, landed_steps, FINE_START);
    if (landed_steps < 0.3 || landed_steps > 0.7)
      fail($sformatf("search landed %.3f band steps from the search code, not about half", landed_steps));

    // speed the ring up by the whole move, which drives the code toward rail 0
    dut.ring.ramp_ratio = '{TEMPERATURE_RATIO, TEMPERATURE_RATIO, TEMPERATURE_RATIO};
    ramp_begin = $realtime;
    fine_lowest = fine;
    fine_highest = fine;
    ramping = 1;
    bits = $rtoi((RAMP_US + RAMP_HOLD_US) * 1.0e-6 * 1.6e9);
    count_bits(bits, clean);
    $display("%s: ramp by %.3f over %.0f us and %.0f us held, fine %0d to %0d, %0d at the end", case_name,
             TEMPERATURE_RATIO, RAMP_US, RAMP_HOLD_US, fine_highest, fine_lowest, fine);
    if (ramping || dut.ring.ramp_fraction != 1.0)
      fail($sformatf("ramp stopped at %.4f of its way", dut.ring.ramp_fraction));
  endtask

  // Set the knobs before the model starts
  int ppm;
  int phase;

  task automatic configure();
    ppm = 0;
    phase = 0;
    if (case_name == "lock_plus300") ppm = 300;
    if (case_name == "lock_minus300") ppm = -300;
    if (case_name.substr(0, 6) == "offset_") begin
      ppm = number_after(case_name, "plus");
      if (ppm < 0) ppm = -number_after(case_name, "minus");
      phase = number_after(case_name, "phase");
      if (phase < 0 || phase >= PHASE_BINS) $fatal(1, "no reference phase in %s", case_name);
    end
    dut.line.ppm = ppm;
    dut.line.channel = case_name == "channel_42db" ? 3 : 0;
    dut.reference.phase = phase * 1.0 / PHASE_BINS;
  endtask

  // Set a ring scale that keeps the top of the table 10% below 400 MHz
  task automatic slow_ring();
    real top;
    top = 0.0;
    for (int b = 0; b < 16; b++)
      for (int f = 0; f <= FINE_TOP; f++)
        if (dut.ring.table_hz[b][f] > top) top = dut.ring.table_hz[b][f];
    dut.ring.scale = 0.9 * 400.0e6 / (top * dut.params.ring_correction);
    $display("%s: ring scale %.4f, top of table %.1f MHz", case_name, dut.ring.scale,
             top * dut.params.ring_correction * dut.ring.scale * 1.0e-6);
  endtask

  // Run one case
  initial begin
    int model_failures;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case, give +case=NAME");
    configure();
    #1;
    if (dut.params.errors != 0 || dut.params.unit_interval_s <= 0)
      $fatal(1, "parameter file not loaded (%0d errors)", dut.params.errors);
    $display("%s: %0d ppm, reference phase %0d/16, channel %0d", case_name, ppm, phase,
             dut.line.channel);

    if (case_name == "lock_plus300" || case_name == "lock_minus300") case_lock();
    else if (case_name == "reacquire") case_reacquire();
    else if (case_name == "channel_42db") case_unreachable(0);
    else if (case_name == "ring_slow") begin
      slow_ring();
      case_unreachable(3);
    end
    else if (case_name == "boost_zero") case_boost_zero();
    else if (case_name == "boost_converged") case_boost_converged();
    else if (case_name == "loss_locked") case_loss_locked();
    else if (case_name == "loss_track") case_loss_track();
    else if (case_name == "dead_reacquire") case_dead_reacquire();
    else if (case_name == "overrides") case_overrides();
    else if (case_name.substr(0, 6) == "offset_") case_offset(ppm);
    else if (case_name == "fine_rail") case_fine_rail();
    else if (case_name == "adapt_zero") case_adapt(0);
    else if (case_name == "adapt_seven") case_adapt(7);
    else if (case_name == "adapt_seven_slip") case_adapt_slip();
    else if (case_name == "ramp_band_edge") case_ramp_band_edge();
    else $fatal(1, "unknown case %s", case_name);

    // fold in the model's own assertions, which print their own lines
    model_failures = dut.checks.failures + dut.params.errors;
    $display("%s: %0d track starts checked", case_name, track_starts);
    $display("%s: %.2f us simulated", case_name, $realtime / US);
    if (failures + model_failures == 0) $display("case %s: pass", case_name);
    else $display("case %s: FAIL (%0d failed checks, %0d model assertions)", case_name,
                  failures, model_failures);
    $display("end of case %s", case_name);
    $finish;
  end
endmodule
