// Output park gate
`timescale 1s / 1fs

module rnm_out_gate (
  input  wire clk,
  input  wire gate_en,
  output wire out
);

  reg enable;

  initial enable = 1'b0;

  // retime the enable while the clock is low, so no pulse is cut short
  always @(negedge clk) enable <= gate_en;

  assign out = clk && enable;

endmodule
