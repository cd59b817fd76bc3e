// Control voltage window monitor
`timescale 1s / 1fs
`include "model_params.svh"

module rnm_vtune_mon (
  input  real vtune,
  output reg  vctrl_low,
  output reg  vctrl_high
);

  initial begin
    vctrl_low = 1'b0;
    vctrl_high = 1'b0;
  end

  always @(vtune) begin
    vctrl_low = vtune < `RNM_MONITOR_TRIP_LOW_V;
    vctrl_high = vtune > `RNM_MONITOR_TRIP_HIGH_V;
  end

endmodule
