// Data and edge samplers

`timescale 1ps/1fs

module sampler_bank;
  int seed = 23;

  // decision and its time for every phase, the previous one kept for late decisions
  bit decision [0:7];
  bit previous [0:7];
  real decided_at [0:7];
  real slicer [0:7];

  function real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // Decide phase p at time t
  task sample(int p, real t, int code);
    real v;
    v = line.voltage(t, code);
    slicer[p] = v;
    previous[p] = decision[p];
    decision[p] = v + params.sampler_noise_v_rms * gaussian() > params.sampler_offset_v[p];
    decided_at[p] = t + params.sampler_decision_time_s;
  endtask

  // Output seen by a flop clocked at time t
  function bit output_at(int p, real t);
    return t >= decided_at[p] ? decision[p] : previous[p];
  endfunction
endmodule
