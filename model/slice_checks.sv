// Assertions on the logic's ports

`timescale 1ps/1fs

module slice_checks (
  input logic rst_n,
  input logic ref_clk,
  input logic word_clk,
  input logic [3:0] band,
  input logic [8:0] fine,
  input logic [2:0] boost,
  input logic pd_en,
  input logic [15:0] word,
  input logic lock,
  input logic timeout,
  input logic [7:0] reg_addr,
  input logic [15:0] reg_rdata
);
  localparam logic [7:0] STATUS = 8'h01;
  localparam int SETTLE_CYCLES = 4;

  int failures = 0;
  int states_seen = 0;
  int released = 0;
  logic [2:0] state = 0;
  bit state_known = 0;

  task automatic fail(string message);
    failures++;
    $display("ASSERTION %0t ps: %s", $realtime, message);
  endtask

  // Count reference cycles since reset release
  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n) released <= 0;
    else if (released < SETTLE_CYCLES) released <= released + 1;

  // Check the ports for unknown values
  // Each port is tested on its own, because Icarus 13 can report a concatenation
  // of input ports as unknown while every part is known.
  always @(posedge ref_clk)
    if (rst_n && released >= SETTLE_CYCLES) begin
      if ($isunknown(band) || $isunknown(fine) || $isunknown(boost) ||
          $isunknown(pd_en) || $isunknown(lock) || $isunknown(timeout))
        fail($sformatf("unknown code or flag: band %b fine %b boost %b pd_en %b lock %b timeout %b",
                       band, fine, boost, pd_en, lock, timeout));
      if ($isunknown(word_clk)) fail("word_clk is unknown");
      if ($isunknown(reg_rdata)) fail($sformatf("reg_rdata %h unknown at address %h", reg_rdata, reg_addr));
    end

  always @(posedge word_clk)
    if (rst_n && released >= SETTLE_CYCLES && $isunknown(word))
      fail($sformatf("word %b unknown", word));

  // Check the codes against their ranges
  always @(band or fine or boost)
    if (rst_n && released >= SETTLE_CYCLES && !$isunknown(band) && !$isunknown(fine) && !$isunknown(boost) &&
        (band > 15 || fine > 511 || boost > 7))
      fail($sformatf("code out of range: band %0d fine %0d boost %0d", band, fine, boost));

  // Follow the sequencer state in STATUS while the bus idles on it
  function automatic bit legal(logic [2:0] from, logic [2:0] to);
    if (to == from || to == 0 || to == 1) return 1;
    return (from == 1 && to == 2) || (from == 2 && to == 3) || (from == 3 && to == 4) ||
           (from == 4 && to == 5);
  endfunction

  always @(posedge ref_clk)
    if (rst_n && released >= SETTLE_CYCLES && reg_addr == STATUS && !$isunknown(reg_rdata)) begin
      if (reg_rdata[6:4] > 5) fail($sformatf("state code %0d is not defined", reg_rdata[6:4]));
      else if (state_known && !legal(state, reg_rdata[6:4]))
        fail($sformatf("state %0d followed by %0d", state, reg_rdata[6:4]));
      if (state_known && state != reg_rdata[6:4]) states_seen++;
      state = reg_rdata[6:4];
      state_known = 1;
    end
endmodule
