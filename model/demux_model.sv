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
    ck200 <= #((params.ck200_delay_s) * 1.0e12) divider;
    if (divider || e < params.demux_latency_phases) return;
    first = e - params.demux_latency_phases;
    for (k = 0; k < 8; k++) begin
      data[k] = rank[(first + 2 * k) % DEPTH];
      edges[k] = rank[(first + 2 * k + 1) % DEPTH];
    end
    dw <= #((params.ck200_delay_s + params.launch_delay_s) * 1.0e12) data;
    ew <= #((params.ck200_delay_s + params.launch_delay_s) * 1.0e12) edges;
  endtask
endmodule
