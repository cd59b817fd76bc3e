// Quadrature sequence flop
`timescale 1s / 1fs

module rnm_seq_flop (
  input  wire clk_i,
  input  wire clk_q,
  output reg  i_leads
);

  initial i_leads = 1'b0;

  // I clocks the flop, so a Q still low at the I edge means I leads
  always @(posedge clk_i) i_leads <= !clk_q;

endmodule
