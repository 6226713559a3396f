// Model parameter file

`timescale 1ps/1fs

module slice_params;
  localparam int CHANNELS = 4;
  localparam int CODES = 8;
  localparam int NEAR_MAX = 4096;
  localparam int FAR_MAX = 512;
  localparam int TRANSFER_MAX = 256;
  localparam int PUSHING_MAX = 64;

  // transmitter and channel
  real unit_interval_s;
  real step_grid_s;
  real step_start_s [0:CHANNELS-1];
  int near_count [0:CHANNELS-1];
  int near_bits [0:CHANNELS-1];
  int far_count [0:CHANNELS-1];
  real step_near [0:CHANNELS-1][0:CODES-1][0:NEAR_MAX-1];
  real step_far [0:CHANNELS-1][0:CODES-1][0:FAR_MAX-1];
  real tx_random_jitter_rms_s;

  // CTLE DC transfer on a uniform grid of linear voltage
  real transfer_first_v;
  real transfer_grid_v;
  int transfer_count;
  real transfer [0:CODES-1][0:TRANSFER_MAX-1];
  real ctle_offset_v [0:CODES-1];

  // samplers
  real sampler_offset_v [0:7];
  real sampler_noise_v_rms;
  real sampler_decision_time_s;

  // ring and phase detector
  real ring_table_hz [0:15][0:2];
  real ring_correction;
  real ring_period_jitter_rms_s;
  real vote_step_hz;
  int vote_latency_phases;

  // ring frequency per volt of its supply against the supply's frequency
  real pushing_frequency_hz [0:PUSHING_MAX-1];
  real pushing_pct_per_v [0:PUSHING_MAX-1];
  int pushing_frequency_count = 0;
  int pushing_count = 0;

  // demux
  int demux_latency_phases;
  real ck200_delay_s;
  real launch_delay_s;

  // names and how many lines of each a file holds
  localparam int NAMES = 24;
  string names [0:NAMES-1] = '{
    "unit_interval_s", "step_grid_s", "step_start_s", "near_bits", "step_near", "step_far",
    "tx_random_jitter_rms_s", "transfer_first_v", "transfer_grid_v", "transfer_v",
    "sampler_offset_v", "sampler_noise_v_rms", "sampler_decision_time_s", "ring_band",
    "ring_correction", "ring_period_jitter_rms_s", "vote_step_hz", "vote_latency_phases",
    "demux_latency_phases", "ck200_delay_s", "launch_delay_s", "ctle_offset_v",
    "pushing_frequency_hz", "pushing_pct_per_v"};
  int expected [0:NAMES-1] = '{1, 1, 4, 4, 32, 32, 1, 1, 1, 8, 1, 1, 1, 16, 1, 1, 1, 1, 1, 1, 1, 1,
                               1, 1};
  int seen [0:NAMES-1];

  real values [0:NEAR_MAX-1];
  int errors = 0;

  function automatic int channel_index(string name);
    if (name == "14db") return 0;
    if (name == "18db") return 1;
    if (name == "28db") return 2;
    if (name == "42db") return 3;
    return -1;
  endfunction

  task automatic fail(string message);
    $display("ASSERTION parameter file: %s", message);
    errors++;
  endtask

  // Check that only a comment follows the values
  function automatic bit only_comment(string rest);
    int i;
    for (i = 0; i < rest.len(); i++) begin
      if (rest[i] == "#") return 1;
      if (rest[i] != " " && rest[i] != "\t" && rest[i] != "\n" && rest[i] != "\r") return 0;
    end
    return 1;
  endfunction

  // Split a trailing _field off a name
  function automatic string tail(string name);
    int i;
    for (i = name.len() - 1; i > 0; i--)
      if (name[i] == "_") return name.substr(i + 1, name.len() - 1);
    return "";
  endfunction

  function automatic string head(string name);
    int i;
    for (i = name.len() - 1; i > 0; i--)
      if (name[i] == "_") return name.substr(0, i - 1);
    return name;
  endfunction

  // Store one named line
  task automatic store(string name, int count);
    int channel, code, i;
    string stem, last, rest, digits;
    channel = -1;
    code = -1;
    stem = name;

    // split indexed names such as step_near_14db_c3, transfer_v_c3 and ring_band_12
    last = tail(name);
    rest = head(name);
    if (name.substr(0, 4) == "step_" && last.substr(0, 0) == "c") begin
      digits = last.substr(1, last.len() - 1);
      code = digits.atoi();
      last = tail(rest);
      channel = channel_index(last);
      stem = head(rest);
    end else if (name.substr(0, 10) == "step_start_" || name.substr(0, 9) == "near_bits_") begin
      channel = channel_index(last);
      stem = rest;
    end else if (name.substr(0, 9) == "transfer_v") begin
      digits = last.substr(1, last.len() - 1);
      code = digits.atoi();
      stem = rest;
    end else if (name.substr(0, 8) == "ring_band") begin
      code = last.atoi();
      stem = rest;
    end

    for (i = 0; i < NAMES; i++)
      if (stem == names[i]) seen[i]++;

    if (stem == "unit_interval_s") unit_interval_s = values[0];
    else if (stem == "step_grid_s") step_grid_s = values[0];
    else if (stem == "step_start_s" && channel >= 0) step_start_s[channel] = values[0];
    else if (stem == "near_bits" && channel >= 0) near_bits[channel] = $rtoi(values[0]);
    else if (stem == "step_near") begin
      if (count > NEAR_MAX || channel < 0 || code < 0 || code >= CODES) fail({"bad table ", name});
      else begin
        near_count[channel] = count;
        for (i = 0; i < count; i++) step_near[channel][code][i] = values[i];
      end
    end
    else if (stem == "step_far") begin
      if (count > FAR_MAX || channel < 0 || code < 0 || code >= CODES) fail({"bad table ", name});
      else begin
        far_count[channel] = count;
        for (i = 0; i < count; i++) step_far[channel][code][i] = values[i];
      end
    end
    else if (stem == "tx_random_jitter_rms_s") tx_random_jitter_rms_s = values[0];
    else if (stem == "transfer_first_v") transfer_first_v = values[0];
    else if (stem == "transfer_grid_v") transfer_grid_v = values[0];
    else if (stem == "transfer_v") begin
      if (count > TRANSFER_MAX || code < 0 || code >= CODES) fail({"bad table ", name});
      else begin
        transfer_count = count;
        for (i = 0; i < count; i++) transfer[code][i] = values[i];
      end
    end
    else if (stem == "ctle_offset_v" && count == CODES)
      for (i = 0; i < CODES; i++) ctle_offset_v[i] = values[i];
    else if (stem == "sampler_offset_v" && count == 8)
      for (i = 0; i < 8; i++) sampler_offset_v[i] = values[i];
    else if (stem == "sampler_noise_v_rms") sampler_noise_v_rms = values[0];
    else if (stem == "sampler_decision_time_s") sampler_decision_time_s = values[0];
    else if (stem == "ring_band" && count == 3 && code >= 0 && code < 16)
      for (i = 0; i < 3; i++) ring_table_hz[code][i] = values[i];
    else if (stem == "ring_correction") ring_correction = values[0];
    else if (stem == "ring_period_jitter_rms_s") ring_period_jitter_rms_s = values[0];
    else if (stem == "vote_step_hz") vote_step_hz = values[0];
    else if (stem == "vote_latency_phases") vote_latency_phases = $rtoi(values[0]);
    else if (stem == "demux_latency_phases") demux_latency_phases = $rtoi(values[0]);
    else if (stem == "ck200_delay_s") ck200_delay_s = values[0];
    else if (stem == "launch_delay_s") launch_delay_s = values[0];
    else if (stem == "pushing_frequency_hz" && count <= PUSHING_MAX) begin
      pushing_frequency_count = count;
      for (i = 0; i < count; i++) pushing_frequency_hz[i] = values[i];
    end
    else if (stem == "pushing_pct_per_v" && count <= PUSHING_MAX) begin
      pushing_count = count;
      for (i = 0; i < count; i++) pushing_pct_per_v[i] = values[i];
    end
    else fail({"unknown or malformed line ", name});
  endtask

  // Read every line of the file
  task automatic load(string path);
    int file, count, found, i;
    string name, rest;
    file = $fopen(path, "r");
    if (file == 0) begin
      fail({"cannot open ", path});
      return;
    end
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", name);
      if (found != 1) break;
      if (name.substr(0, 0) == "#") begin
        found = $fgets(rest, file);
        continue;
      end
      found = $fscanf(file, "%d", count);
      if (found != 1 || count < 1 || count > NEAR_MAX) begin
        fail({"bad count on ", name});
        break;
      end
      for (i = 0; i < count; i++) begin
        found = $fscanf(file, "%f", values[i]);
        if (found != 1) begin
          fail({"short line ", name});
          break;
        end
      end
      found = $fgets(rest, file);
      if (found > 0 && !only_comment(rest)) fail({"more values than counted on ", name});
      store(name, count);
    end
    $fclose(file);
    for (i = 0; i < NAMES; i++)
      if (seen[i] != expected[i])
        fail($sformatf("%0d lines of %s in %s, %0d expected", seen[i], names[i], path, expected[i]));
    if (unit_interval_s <= 0 || step_grid_s <= 0 || vote_latency_phases < 5 ||
        vote_latency_phases > 40 || demux_latency_phases < 16 || demux_latency_phases > 40 ||
        demux_latency_phases % 8 != 0)
      fail("missing or impossible scalar");
    check_pushing();
  endtask

  // Check the pushing table: two points at least, one value a frequency, frequencies rising
  task automatic check_pushing();
    int i;
    if (pushing_count != pushing_frequency_count || pushing_count < 2) begin
      fail($sformatf("pushing table of %0d frequencies and %0d values, at least two of each expected",
                     pushing_frequency_count, pushing_count));
      return;
    end
    if (pushing_frequency_hz[0] <= 0) fail("pushing table starts at a frequency that is not positive");
    for (i = 1; i < pushing_count; i++)
      if (pushing_frequency_hz[i] <= pushing_frequency_hz[i - 1])
        fail($sformatf("pushing table frequencies do not rise at point %0d", i));
  endtask

  // Pushing at a supply frequency, linear in the log of the frequency between table points.
  // Outside the table there is no figure to hold, so the caller must check covers_pushing first.
  function automatic bit covers_pushing(real hz);
    return pushing_count >= 2 && hz >= pushing_frequency_hz[0] &&
           hz <= pushing_frequency_hz[pushing_count - 1];
  endfunction

  function automatic real pushing_at(real hz);
    int i;
    real share;
    for (i = 1; i < pushing_count - 1; i++)
      if (hz < pushing_frequency_hz[i]) break;
    share = $ln(hz / pushing_frequency_hz[i - 1]) / $ln(pushing_frequency_hz[i] / pushing_frequency_hz[i - 1]);
    return pushing_pct_per_v[i - 1] + share * (pushing_pct_per_v[i] - pushing_pct_per_v[i - 1]);
  endfunction
endmodule
