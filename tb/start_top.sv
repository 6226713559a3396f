// Model runs with the adaptation's readings

`timescale 1ps/1fs

module start_top;
  localparam logic [1:0] HOLD = 2'd0;
  localparam logic [1:0] LOCKED = 2'd2;

  run_top run ();

  // Readings of every decision, in margins of 1/16; windows forced up by the scarce or
  // sparse rule carry no reading
  int track_windows = 0;
  int track_refused = 0;
  int locked_windows = 0;
  int locked_refused = 0;
  int locked_changes = 0;
  int track_forced = 0;
  int locked_forced = 0;
  int boost_at_lock = -1;
  real reading;
  real track_last = 0.0;
  real locked_lowest = 1.0e9;
  real locked_highest = -1.0e9;
  real locked_sum = 0.0;
  real locked_last = 0.0;
  logic [2:0] locked_code;
  int last_windows = 0;
  real last_lowest = 1.0e9;
  real last_highest = -1.0e9;
  real last_sum = 0.0;

  // Sample on the word clock edge that applies a decision, before the step lands
  always @(posedge run.dut.logic_top.adaptation.word_clk)
    if (run.dut.logic_top.adaptation.decide && run.dut.logic_top.adaptation.mode != HOLD
        && !run.dut.logic_top.adaptation.restart && !run.dut.logic_top.adaptation.override) begin
      reading = 16.0 * $itor(run.dut.logic_top.adaptation.difference)
                / $itor(run.dut.logic_top.adaptation.count_held);
      if (run.dut.logic_top.adaptation.mode == LOCKED) begin
        if (run.dut.logic_top.adaptation.slip_held || run.dut.logic_top.adaptation.slip_previous)
          locked_refused++;
        else if (run.dut.logic_top.adaptation.scarce_held || run.dut.logic_top.adaptation.sparse_held)
          locked_forced++;
        else begin
          locked_windows++;
          locked_sum += reading;
          locked_last = reading;
          if (reading < locked_lowest) locked_lowest = reading;
          if (reading > locked_highest) locked_highest = reading;
          last_windows++;
          last_sum += reading;
          if (reading < last_lowest) last_lowest = reading;
          if (reading > last_highest) last_highest = reading;
        end
      end else if (run.dut.logic_top.adaptation.slip_held || run.dut.logic_top.adaptation.slip_previous)
        track_refused++;
      else if (run.dut.logic_top.adaptation.scarce_held || run.dut.logic_top.adaptation.sparse_held)
        track_forced++;
      else begin
        track_windows++;
        track_last = reading;
      end
    end

  // Take the code at the first rise of lock, then count its changes and keep the readings
  // of the code held since the last one apart
  always @(posedge run.lock)
    if (boost_at_lock < 0) begin
      boost_at_lock = run.dut.logic_top.adaptation.boost;
      locked_code = run.dut.logic_top.adaptation.boost;
    end

  always @(run.dut.logic_top.adaptation.boost)
    if (boost_at_lock >= 0 && run.dut.logic_top.adaptation.boost != locked_code) begin
      locked_changes++;
      locked_code = run.dut.logic_top.adaptation.boost;
      last_windows = 0;
      last_lowest = 1.0e9;
      last_highest = -1.0e9;
      last_sum = 0.0;
    end

  // Kick the ring off frequency after a given track decision, so that the loop slips and
  // the adaptation refuses the windows that follow
  int slip_decision = 0;
  real slip_scale = 1.0;
  real slip_ns = 0.0;
  real kept_scale;
  int kicks = 0;

  initial begin
    void'($value$plusargs("slip_decision=%d", slip_decision));
    void'($value$plusargs("slip_scale=%f", slip_scale));
    void'($value$plusargs("slip_ns=%f", slip_ns));
    if (slip_decision > 0) begin
      wait (run.dut.logic_top.adaptation.mode != HOLD
            && run.dut.logic_top.adaptation.decisions == slip_decision);
      kept_scale = run.dut.ring.scale;
      run.dut.ring.scale = kept_scale * slip_scale;
      #(slip_ns * 1000.0);
      run.dut.ring.scale = kept_scale;
      kicks++;
    end
  end

  final begin
    $display("kicks = %0d", kicks);
    $display("track_windows = %0d", track_windows);
    $display("track_refused = %0d", track_refused);
    $display("track_forced = %0d", track_forced);
    $display("track_reading_last = %.3f", track_last);
    $display("locked_windows = %0d", locked_windows);
    $display("locked_refused = %0d", locked_refused);
    $display("locked_forced = %0d", locked_forced);
    $display("locked_changes = %0d", locked_changes);
    $display("boost_at_lock = %0d", boost_at_lock);
    if (locked_windows > 0) begin
      $display("locked_reading_min = %.3f", locked_lowest);
      $display("locked_reading_max = %.3f", locked_highest);
      $display("locked_reading_mean = %.3f", locked_sum / locked_windows);
      $display("locked_reading_last = %.3f", locked_last);
    end
    $display("last_code_windows = %0d", last_windows);
    if (last_windows > 0) begin
      $display("last_code_reading_min = %.3f", last_lowest);
      $display("last_code_reading_max = %.3f", last_highest);
      $display("last_code_reading_mean = %.3f", last_sum / last_windows);
    end
  end
endmodule
