// 100 MHz reference

`timescale 1ps/1fs

module reference_clock (output logic clk);
  real phase = 0.0;
  real period_s = 10.0e-9;

  initial begin
    clk = 0;
    #0.001;
    #(phase * period_s * 1.0e12);
    forever begin
      clk = 1;
      #(0.5 * period_s * 1.0e12);
      clk = 0;
      #(0.5 * period_s * 1.0e12);
    end
  end
endmodule
