// Ring oscillator as a phase accumulator

`timescale 1ps/1fs

module ring_osc;
  localparam real PI = 3.14159265358979;

  real scale = 1.0;
  int seed = 37;

  real table_hz [0:15][0:511];
  real frequency;
  bit stalled = 0;

  // share of a move toward another table, as its ratios to this one at fine 0, 256 and 511
  real ramp_fraction = 0.0;
  real ramp_ratio [0:2] = '{1.0, 1.0, 1.0};

  // supply tone, in V peak-to-peak and Hz, a sine from its start time
  real supply_tone_vpp = 0.0;
  real supply_tone_hz = 1.0e6;
  real supply_tone_start_s = 0.0;
  real supply_pushing_pct_per_v = 0.0;

  // Fill the band and fine table, quadratic in fine through the measured codes
  task setup();
    int band, fine;
    real x, f0, f1, f2;
    for (band = 0; band < 16; band++) begin
      f0 = params.ring_table_hz[band][0];
      f1 = params.ring_table_hz[band][1];
      f2 = params.ring_table_hz[band][2];
      for (fine = 0; fine < 512; fine++) begin
        x = fine;
        table_hz[band][fine] = f0 * (x - 256) * (x - 511) / (256.0 * 511.0) +
                               f1 * x * (x - 511) / (256.0 * -255.0) +
                               f2 * x * (x - 256) / (511.0 * 255.0);
      end
    end

    // look up the pushing at the tone's frequency
    if (supply_tone_vpp < 0.0)
      $display("ASSERTION ring: supply tone of %g Vpp is negative", supply_tone_vpp);
    else if (supply_tone_vpp > 0.0) begin
      if (params.covers_pushing(supply_tone_hz))
        supply_pushing_pct_per_v = params.pushing_at(supply_tone_hz);
      else
        $display("ASSERTION ring: supply tone at %g Hz lies outside the pushing table", supply_tone_hz);
    end
  endtask

  // Supply deviation of the tone at a time in seconds, zero before its start
  function real supply_voltage(real t);
    if (supply_tone_vpp == 0.0 || t < supply_tone_start_s) return 0.0;
    return 0.5 * supply_tone_vpp * $sin(2.0 * PI * supply_tone_hz * (t - supply_tone_start_s));
  endfunction

  function real ramp_factor(int fine);
    real x, ratio;
    x = fine;
    ratio = ramp_ratio[0] * (x - 256) * (x - 511) / (256.0 * 511.0) +
            ramp_ratio[1] * x * (x - 511) / (256.0 * -255.0) +
            ramp_ratio[2] * x * (x - 256) / (511.0 * 255.0);
    return 1.0 + ramp_fraction * (ratio - 1.0);
  endfunction

  function real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // Time to the next phase, f = (table * correction * scale * ramp + step * (late - early)) * supply
  function real next_interval(int band, int fine, int net_votes);
    real interval;
    frequency = table_hz[band][fine] * params.ring_correction * scale * ramp_factor(fine) +
                params.vote_step_hz * net_votes;
    if (supply_tone_vpp > 0.0)
      frequency *= 1.0 + supply_pushing_pct_per_v / 100.0 * supply_voltage($realtime * 1.0e-12);
    if (frequency < 1.0e6) begin
      // hold the ring at 1 MHz, because a negative period would stop the event loop
      if (!stalled) $display("ASSERTION ring: frequency %.3g Hz at band %0d fine %0d", frequency, band, fine);
      stalled = 1;
      frequency = 1.0e6;
    end
    interval = 1.0 / (8.0 * frequency);
    if (params.ring_period_jitter_rms_s > 0)
      interval += params.ring_period_jitter_rms_s / $sqrt(8.0) * gaussian();
    return interval;
  endfunction
endmodule
