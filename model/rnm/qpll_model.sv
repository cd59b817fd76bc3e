// Closed-loop model of the PLL's analog side
`timescale 1s / 1fs

module qpll_model (
  input  wire       ref_clk,
  input  wire       tail_en,
  input  wire [2:0] tail_code,
  input  wire [2:0] band,
  input  wire       preset_en,
  input  wire [1:0] preset_sel,
  input  wire       cp_en,
  input  wire [1:0] trim,
  input  wire       gate_en,
  output wire       fb,
  output wire [3:0] fb_j,
  output wire       in_window,
  output wire       vctrl_low,
  output wire       vctrl_high,
  output wire       amp_low,
  output wire       amp_high,
  output wire       i_leads,
  output wire       cp_ready,
  output wire       out_i,
  output wire       out_q,
  output real       vtune,
  output real       freq_hz
);

  wire up, dn, preset_on, update, div4_edge, clk_i, clk_q;
  real i_pump, v_preset, v_var, v_var_slope, v_var_curve, vtune_time, vcp, amplitude;

  // phase detector, pump, filter, window monitor
  rnm_pfd pfd (.ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn), .in_window(in_window));
  rnm_cp cp (.up(up), .dn(dn), .cp_en(cp_en), .trim(trim), .preset_en(preset_en), .preset_sel(preset_sel),
             .i_pump(i_pump), .preset_on(preset_on), .v_preset(v_preset), .cp_ready(cp_ready));
  rnm_lpf lpf (.i_pump(i_pump), .preset_on(preset_on), .v_preset(v_preset), .vtune(vtune),
               .v_var(v_var), .v_var_slope(v_var_slope), .v_var_curve(v_var_curve), .vtune_time(vtune_time), .vcp(vcp), .update(update));
  rnm_vtune_mon mon (.vtune(vtune), .vctrl_low(vctrl_low), .vctrl_high(vctrl_high));

  // oscillator, feedback divider, sequence flop, output gates
  rnm_qvco vco (.tail_en(tail_en), .tail_code(tail_code), .band(band), .vtune(v_var),
                .vtune_slope(v_var_slope), .vtune_curve(v_var_curve), .vtune_time(vtune_time), .update(update), .div4_edge(div4_edge),
                .clk_i(clk_i), .clk_q(clk_q), .amp_low(amp_low), .amp_high(amp_high),
                .freq_hz(freq_hz), .amplitude(amplitude));
  rnm_divider div (.div4_edge(div4_edge), .fb(fb), .fb_j(fb_j));
  rnm_seq_flop seq (.clk_i(clk_i), .clk_q(clk_q), .i_leads(i_leads));
  rnm_out_gate gate_i (.clk(clk_i), .gate_en(gate_en), .out(out_i));
  rnm_out_gate gate_q (.clk(clk_q), .gate_en(gate_en), .out(out_q));

endmodule
