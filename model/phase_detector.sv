// Alexander phase detector

`timescale 1ps/1fs

module phase_detector;
  localparam int DEPTH = 64;

  // first rank, one entry per ring phase event
  bit rank [0:DEPTH-1];
  int vote [0:3];
  int late_count = 0;
  int early_count = 0;

  function int net();
    return vote[0] + vote[1] + vote[2] + vote[3];
  endfunction

  // Store the first rank value of the sample taken at event e
  task capture(int e, bit value);
    rank[e % DEPTH] = value;
  endtask

  // Clock the vote flop of the edge sampled at event e - latency
  task clock(int e, bit enable);
    int edge_event, leg;
    bit earlier, edge_bit, later;
    edge_event = e - params.vote_latency_phases;
    if (edge_event < 1 || edge_event % 2 == 0) return;
    leg = (edge_event % 8) / 2;
    earlier = rank[(edge_event - 1) % DEPTH];
    edge_bit = rank[edge_event % DEPTH];
    later = rank[(edge_event + 1) % DEPTH];
    vote[leg] = 0;
    if (enable && earlier != later) begin
      vote[leg] = edge_bit == later ? 1 : -1;
      if (vote[leg] > 0) late_count++;
      else early_count++;
    end
  endtask
endmodule
