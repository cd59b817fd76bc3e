// Feedback divider, Johnson divide-by-8 on the 2.5 GHz clock
`timescale 1s / 1fs
`include "model_params.svh"

module rnm_divider (
  input  wire       div4_edge,
  output wire       fb,
  output reg  [3:0] fb_j
);

  reg [3:0] state;

  initial begin
    state = 4'b0000;
    fb_j = 4'b0000;
  end

  // Each toggle of div4_edge is a rising edge of the 2.5 GHz clock. Q0 takes !Q3 and each bit takes
  // the one below, so one bit changes an edge.
  always @(div4_edge) begin
    state = {state[2:0], ~state[3]};
    fb_j <= #(`RNM_DIVIDER_DELAY_S) state;
  end

  assign fb = fb_j[3];

endmodule
