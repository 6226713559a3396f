// Bench transmitter, channel and CTLE

`timescale 1ps/1fs

module line_model;
  localparam int HISTORY = 512;
  localparam int MASK = HISTORY - 1;
  localparam int FILE_MAX = 65536;
  localparam int PRBS_PERIOD = 127;
  localparam real PI = 3.14159265358979;

  // knobs
  real ppm = 0.0;
  real amplitude = 1.0;
  int channel = 0;
  real sj_amplitude_ui = 0.0;
  real sj_frequency_hz = 1.0e6;
  real random_jitter_rms_s = -1.0;
  int seed = 11;

  // bits sent so far, a[k] = +1 or -1, and their jittered start times
  int level [0:HISTORY-1];
  int delta [0:HISTORY-1];
  real edge_time [0:HISTORY-1];
  int sent = 0;
  bit [6:0] prbs_state = 7'h7f;
  bit from_file = 0;
  int file_bits [0:FILE_MAX-1];
  int file_count = 0;

  real unit_interval;
  real inverse_interval;
  real inverse_grid;
  real transfer_first;
  real inverse_transfer_grid;
  int transfer_last;
  real nominal_interval;
  real jitter_rms;
  int near_bits;
  real start;
  real grid;
  int near_count;
  int far_count;

  // tables of the selected channel, code-major
  localparam int NEAR_MAX = 4096;
  localparam int FAR_MAX = 512;
  real near [0:8*NEAR_MAX-1];
  real far [0:8*FAR_MAX-1];

  // linear sum on a grid of the PRBS period, valid with no jitter
  localparam int POINTS = 64;
  real pattern [0:8*PRBS_PERIOD*(POINTS+1)-1];
  bit known [0:8*PRBS_PERIOD*(POINTS+1)-1];
  bit periodic;
  int periodic_from;

  // far part of the response, periodic once the PRBS history fills the window
  real far_cache_a [0:7][0:PRBS_PERIOD-1];
  real far_cache_b [0:7][0:PRBS_PERIOD-1];
  bit far_cached [0:7][0:PRBS_PERIOD-1];
  int far_bit = -1;
  int far_code = -1;
  real far_a, far_b;

  // Prepare for a run once the knobs are set
  task setup();
    int i, c;
    nominal_interval = params.unit_interval_s;
    unit_interval = nominal_interval / (1.0 + ppm * 1.0e-6);
    inverse_interval = 1.0 / unit_interval;
    jitter_rms = random_jitter_rms_s >= 0 ? random_jitter_rms_s : params.tx_random_jitter_rms_s;
    start = params.step_start_s[channel];
    grid = params.step_grid_s;
    inverse_grid = 1.0 / grid;
    transfer_first = params.transfer_first_v;
    inverse_transfer_grid = 1.0 / params.transfer_grid_v;
    transfer_last = params.transfer_count - 1;
    near_bits = params.near_bits[channel];
    near_count = params.near_count[channel];
    far_count = params.far_count[channel];
    periodic = !from_file && sj_amplitude_ui == 0 && jitter_rms == 0;
    periodic_from = near_bits + far_count + 2;
    for (i = 0; i < 8 * PRBS_PERIOD * (POINTS + 1); i++) known[i] = 0;
    for (c = 0; c < 8; c++) begin
      for (i = 0; i < PRBS_PERIOD; i++) far_cached[c][i] = 0;
      for (i = 0; i < near_count; i++) near[c * NEAR_MAX + i] = params.step_near[channel][c][i];
      for (i = 0; i < far_count; i++) far[c * FAR_MAX + i] = params.step_far[channel][c][i];
    end
    if (near_count < 2 || far_count < 2 || near_bits + far_count + 2 > HISTORY)
      $display("ASSERTION line: channel %0d has no usable response tables", channel);
    if (sj_amplitude_ui > 1.0)
      $display("ASSERTION line: sinusoidal jitter of %.2f UIpp exceeds the near window's margin", sj_amplitude_ui);
  endtask

  // Read a list of bits (0 or 1, one a line) to send instead of PRBS7
  task load_bits(string path);
    int file, found, bit_value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ASSERTION line: cannot open bits file %s", path);
      return;
    end
    file_count = 0;
    while (file_count < FILE_MAX) begin
      found = $fscanf(file, "%d", bit_value);
      if (found != 1) break;
      if (bit_value != 0 && bit_value != 1) $display("ASSERTION line: bit %0d is not 0 or 1", file_count);
      file_bits[file_count] = bit_value;
      file_count++;
    end
    $fclose(file);
    from_file = 1;
    if (file_count < 2) $display("ASSERTION line: %0d bits in %s", file_count, path);
  endtask

  function int next_bit();
    int value;
    if (from_file) return sent < file_count ? file_bits[sent] : file_bits[file_count - 1];
    value = prbs_state[6];
    prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
    return value;
  endfunction

  function real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // Send bits up to and including bit n
  function void send_until(int n);
    real jitter;
    while (sent <= n) begin
      jitter = 0.5 * sj_amplitude_ui * nominal_interval *
               $sin(2.0 * PI * sj_frequency_hz * sent * unit_interval);
      if (jitter_rms > 0) jitter += jitter_rms * gaussian();
      level[sent & MASK] = next_bit() ? 1 : -1;
      delta[sent & MASK] = level[sent & MASK] - (sent > 0 ? level[(sent - 1) & MASK] : 0);
      edge_time[sent & MASK] = sent * unit_interval + jitter;
      sent++;
    end
  endfunction

  function int a(int k);
    return k < 0 ? 0 : level[k & MASK];
  endfunction

  // Step response of one code at x seconds after a transition
  function real step_at(real x, int code);
    real position, fraction;
    int i;
    if (x < start) return 0.0;
    position = (x - start) / grid;
    if (position < near_count - 1) begin
      i = $rtoi(position);
      fraction = position - i;
      return near[code * NEAR_MAX + i] * (1.0 - fraction) +
             near[code * NEAR_MAX + i + 1] * fraction;
    end
    position = x / nominal_interval - near_bits;
    if (position >= far_count - 1) return far[code * FAR_MAX + far_count - 1];
    if (position < 0) position = 0;
    i = $rtoi(position);
    fraction = position - i;
    return far[code * FAR_MAX + i] * (1.0 - fraction) +
           far[code * FAR_MAX + i + 1] * fraction;
  endfunction

  // Far part of bit n at the start (a) and end (b) of the bit
  function void far_part(int n, int code);
    int i, k, last, index, step;
    real settled;
    bit periodic;
    last = near_bits + far_count - 1;
    periodic = !from_file && n - last - 1 >= 1;
    index = n % PRBS_PERIOD;
    if (periodic && far_cached[code][index]) begin
      far_a = far_cache_a[code][index];
      far_b = far_cache_b[code][index];
      return;
    end
    settled = far[code * FAR_MAX + far_count - 1];
    far_a = a(n - last - 1) * settled;
    far_b = a(n - last) * settled;
    for (i = 0; i < far_count; i++) begin
      k = n - near_bits - i;
      if (k < 0) break;
      step = delta[k & MASK];
      if (step != 0) begin
        far_a += step * far[code * FAR_MAX + i];
        if (i < far_count - 1) far_b += step * far[code * FAR_MAX + i + 1];
      end
    end
    if (periodic) begin
      far_cache_a[code][index] = far_a;
      far_cache_b[code][index] = far_b;
      far_cached[code][index] = 1;
    end
  endfunction

  // CTLE DC transfer of one code
  function real limit(real linear, int code);
    real position, fraction;
    int i;
    position = (linear - params.transfer_first_v) / params.transfer_grid_v;
    if (position <= 0) return params.transfer[code][0];
    if (position >= params.transfer_count - 1) return params.transfer[code][params.transfer_count - 1];
    i = $rtoi(position);
    fraction = position - i;
    return params.transfer[code][i] * (1.0 - fraction) + params.transfer[code][i + 1] * fraction;
  endfunction

  // Linear sum of step responses at time t inside bit n
  function real linear_sum(int n, real t, int code);
    int k, first, last, step, i, base;
    real linear, position, fraction;
    linear = 0.0;
    base = code * NEAR_MAX;

    // near part, transitions at their own jittered times
    first = n - near_bits + 1;
    if (first < 0) first = 0;
    last = $rtoi((t - start) * inverse_interval) + 1;
    if (last > n + 2) last = n + 2;
    for (k = last; k >= first; k--) begin
      step = delta[k & MASK];
      if (step != 0) begin
        position = (t - edge_time[k & MASK] - start) * inverse_grid;
        if (position >= 0) begin
          i = $rtoi(position);
          if (i < near_count - 1) begin
            fraction = position - i;
            linear += step * (near[base + i] + (near[base + i + 1] - near[base + i]) * fraction);
          end else linear += step * step_at(t - edge_time[k & MASK], code);
        end
      end
    end

    // far part, linear within the bit
    if (n - near_bits >= 0) begin
      if (far_bit != n || far_code != code) begin
        far_part(n, code);
        far_bit = n;
        far_code = code;
      end
      linear += far_a + (far_b - far_a) * (t * inverse_interval - n);
    end
    return linear;
  endfunction

  // Slicer input at time t, v = F(amplitude * sum of steps) + the CTLE's own offset
  function real voltage(real t, int code);
    return transferred(t, code) + params.ctle_offset_v[code];
  endfunction

  function real transferred(real t, int code);
    int n, i, index;
    real linear, position, fraction;
    n = $rtoi($floor(t * inverse_interval));
    if (n < 0) return limit(0.0, code);
    if (sent <= n + 2) send_until(n + 2);

    // look the linear sum up on its PRBS period once no start-up bit is in reach
    if (periodic && n >= periodic_from) begin
      position = (t * inverse_interval - n) * POINTS;
      i = $rtoi(position);
      if (i >= POINTS) i = POINTS - 1;
      fraction = position - i;
      index = ((code * PRBS_PERIOD) + n % PRBS_PERIOD) * (POINTS + 1) + i;
      if (!known[index]) begin
        pattern[index] = linear_sum(n, (n + i * 1.0 / POINTS) * unit_interval, code);
        known[index] = 1;
      end
      if (!known[index + 1]) begin
        pattern[index + 1] = linear_sum(n, (n + (i + 1) * 1.0 / POINTS) * unit_interval, code);
        known[index + 1] = 1;
      end
      linear = pattern[index] + (pattern[index + 1] - pattern[index]) * fraction;
    end else linear = linear_sum(n, t, code);

    // DC transfer of the CTLE
    position = (amplitude * linear - transfer_first) * inverse_transfer_grid;
    if (position <= 0) return params.transfer[code][0];
    if (position >= transfer_last) return params.transfer[code][transfer_last];
    i = $rtoi(position);
    fraction = position - i;
    return params.transfer[code][i] + (params.transfer[code][i + 1] - params.transfer[code][i]) * fraction;
  endfunction
endmodule
