// Clock buffer kept through the flow
`timescale 1ns / 1ps

// The flow defines SG13G2_CELLS, so the buffer is the kit's own cell, which
// carries a clock definition and survives synthesis under set_dont_touch
module clock_buffer (
    input  logic a,
    output logic x
);

`ifdef SG13G2_CELLS
    sg13g2_buf_8 buffer (.A(a), .X(x));
`else
    assign x = a;
`endif

endmodule
