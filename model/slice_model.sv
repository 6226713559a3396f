// Receive slice in real numbers around the logic

`timescale 1ps/1fs

module slice_model (
  input logic rst_n,
  input logic [7:0] reg_addr,
  input logic [15:0] reg_wdata,
  input logic reg_write,
  output logic [15:0] reg_rdata,
  output logic ref_clk,
  output logic ck200,
  output logic word_clk,
  output logic [15:0] word,
  output logic [3:0] band,
  output logic [8:0] fine,
  output logic [2:0] boost,
  output logic pd_en,
  output logic lock,
  output logic timeout
);
  // knobs set by the testbench at time 0
  bit run_ring = 1;
  string params_file = "";

  // sampling phase of the data samplers against the sent bits, while measure_phase is set
  bit measure_phase = 0;
  real phase_cos = 0.0;
  real phase_sin = 0.0;
  int phase_samples = 0;

  logic [7:0] dw, ew;
  int events = 0;
  real now;
  real interval;
  int code_boost, code_band, code_fine;
  bit retimed;

  slice_params params();
  line_model line();
  sampler_bank samplers();
  phase_detector pd();
  ring_osc ring();
  demux_model demux (.ck200(ck200), .dw(dw), .ew(ew));
  reference_clock reference (.clk(ref_clk));

  rx_logic logic_top (
    .rst_n(rst_n), .ref_clk(ref_clk), .ck200(ck200), .dw(dw), .ew(ew),
    .band(band), .fine(fine), .boost(boost), .pd_en(pd_en),
    .word_clk(word_clk), .word(word), .lock(lock), .timeout(timeout),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata)
  );

  slice_checks checks (
    .rst_n(rst_n), .ref_clk(ref_clk), .word_clk(word_clk), .band(band), .fine(fine),
    .boost(boost), .pd_en(pd_en), .word(word), .lock(lock), .timeout(timeout),
    .reg_addr(reg_addr), .reg_rdata(reg_rdata)
  );

  // Circular mean and spread of the sampling phase, in UI
  function automatic real phase_mean_ui();
    return $atan2(phase_sin, phase_cos) / (2.0 * line.PI);
  endfunction

  function automatic real phase_rms_ui();
    real length;
    length = $sqrt(phase_cos * phase_cos + phase_sin * phase_sin) / phase_samples;
    return $sqrt(-2.0 * $ln(length)) / (2.0 * line.PI);
  endfunction

  // Load the parameters once the testbench has set its knobs
  initial begin
    #0.001;
    if (params_file == "" && !$value$plusargs("params=%s", params_file))
      $display("ASSERTION model: no parameter file, give +params=FILE");
    else params.load(params_file);
    line.setup();
    ring.setup();
  end

  // Step the ring one phase at a time
  initial begin
    #0.002;
    while (run_ring) begin
      now = $realtime * 1.0e-12;
      code_boost = $isunknown(boost) ? 3 : boost;
      code_band = $isunknown(band) ? 8 : band;
      code_fine = $isunknown(fine) ? 224 : fine;

      // sample, retime and vote
      samplers.sample(events % 8, now, code_boost);
      if (measure_phase && events % 2 == 0) begin
        phase_cos += $cos(2.0 * line.PI * now * line.inverse_interval);
        phase_sin += $sin(2.0 * line.PI * now * line.inverse_interval);
        phase_samples++;
      end
      if (events >= 4) begin
        retimed = samplers.output_at((events - 4) % 8, now);
        pd.capture(events - 4, retimed);
        demux.capture(events - 4, retimed);
      end
      if (events % 2 == 0) pd.clock(events, pd_en === 1'b1);
      if (events % 8 == 0) demux.clock(events);

      // advance the phase
      interval = ring.next_interval(code_band, code_fine, pd.net());
      events++;
      #(interval * 1.0e12);
    end
  end
endmodule
