// Tri-state phase detector with lock sampler
`timescale 1s / 1fs
`include "model_params.svh"

module rnm_pfd (
  input  wire ref_clk,
  input  wire fb,
  output reg  up,
  output reg  dn,
  output wire in_window
);

  real reset_pulse;
  real sample_delay;
  reg  clearing;
  reg  ref_late, fb_late;
  reg  sampled_up, sampled_dn;

  initial begin
    reset_pulse = `RNM_PFD_RESET_PULSE_S;
    // The sampling clocks trail each edge by the window plus the reset pulse, so a sampled pulse reads
    // low only when the other edge came within the window.
    sample_delay = `RNM_PFD_WINDOW_S + `RNM_PFD_RESET_PULSE_S;
    up = 1'b0;
    dn = 1'b0;
    clearing = 1'b0;
    ref_late = 1'b0;
    fb_late = 1'b0;
    sampled_up = 1'b0;
    sampled_dn = 1'b0;
  end

  // phase flops, blind while the reset is held
  always @(posedge ref_clk) if (!clearing) up <= 1'b1;
  always @(posedge fb) if (!clearing) dn <= 1'b1;

  // clear both one reset pulse after the later edge
  always @(posedge up or posedge dn) begin
    if (up && dn && !clearing) begin
      clearing = 1'b1;
      #(reset_pulse);
      up = 1'b0;
      dn = 1'b0;
      clearing = 1'b0;
    end
  end

  // lock sampler
  always @(ref_clk) ref_late <= #(sample_delay) ref_clk;
  always @(fb) fb_late <= #(sample_delay) fb;
  always @(posedge ref_late) sampled_up <= up;
  always @(posedge fb_late) sampled_dn <= dn;
  assign in_window = !(sampled_up || sampled_dn);

endmodule
