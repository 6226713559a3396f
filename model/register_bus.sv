// Register bus driver

`timescale 1ps/1fs

module register_bus (
  input logic ref_clk,
  input logic [15:0] reg_rdata,
  output logic [7:0] reg_addr,
  output logic [15:0] reg_wdata,
  output logic reg_write
);
  localparam logic [7:0] STATUS = 8'h01;

  initial begin
    reg_addr = STATUS;
    reg_wdata = 0;
    reg_write = 0;
  end

  // Write one register for one reference cycle
  task automatic write(input logic [7:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1;
    @(negedge ref_clk);
    reg_write = 0;
    reg_addr = STATUS;
  endtask

  // Read one register; the read data is combinational on the address
  task automatic read(input logic [7:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(posedge ref_clk);
    data = reg_rdata;
    @(negedge ref_clk);
    reg_addr = STATUS;
  endtask
endmodule
