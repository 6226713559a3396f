// Demux to the logic

`timescale 1ps/1fs

module demux_model (
  output logic ck200,
  output logic [7:0] dw,
  output logic [7:0] ew
);
  localparam int DEPTH = 64;

  bit divider_start = 0;
  bit rank [0:DEPTH-1];
  bit divider;

  // values waiting for their delay, and the events that start it
  logic ck200_next;
  logic [7:0] dw_next, ew_next;
  event ck200_due, word_due;
  bit ck200_waiting = 0, word_waiting = 0;

  initial begin
    ck200 = 0;
    dw = 0;
    ew = 0;
  end

  // Store the first rank value of the sample taken at event e
  task capture(int e, bit value);
    rank[e % DEPTH] = value;
  endtask

  // Toggle ck200 at ph0 and launch two ring periods on its falling edge
  task clock(int e);
    int first, k;
    logic [7:0] data, edges;
    if (e % 8 != 0) return;
    if (e == 0) divider = divider_start;
    divider = !divider;
    if (ck200_waiting) $display("ASSERTION demux: ck200 changes again within its delay");
    ck200_next = divider;
    -> ck200_due;
    if (divider || e < params.demux_latency_phases) return;
    first = e - params.demux_latency_phases;
    for (k = 0; k < 8; k++) begin
      data[k] = rank[(first + 2 * k) % DEPTH];
      edges[k] = rank[(first + 2 * k + 1) % DEPTH];
    end
    if (word_waiting) $display("ASSERTION demux: the word changes again within its delay");
    dw_next = data;
    ew_next = edges;
    -> word_due;
  endtask

  // One process for each delayed output, so that the caller never waits: an
  // output changes once a ring period at most, well after its delay has passed.
  always begin
    @(ck200_due);
    ck200_waiting = 1;
    #(params.ck200_delay_s * 1.0e12);
    ck200 <= ck200_next;
    ck200_waiting = 0;
  end

  always begin
    @(word_due);
    word_waiting = 1;
    #((params.ck200_delay_s + params.launch_delay_s) * 1.0e12);
    dw <= dw_next;
    ew <= ew_next;
    word_waiting = 0;
  end
endmodule
