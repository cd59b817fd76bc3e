// Phase step on the loop model
`timescale 1s / 1fs

module loop_step_tb;

  reg        ref_clk = 1'b0;
  reg        tail_en = 1'b0;
  reg        preset_en = 1'b1;
  reg        cp_en = 1'b0;
  reg  [2:0] band = 3'd4;
  reg  [1:0] trim = 2'd0;
  wire       fb, in_window, vctrl_low, vctrl_high, amp_low, amp_high, i_leads, cp_ready, out_i, out_q;
  wire [3:0] fb_j;
  real       vtune, freq_hz;

  real    offset_s, tail_on_s, quiet_s, stop_s, ref_period_s;
  integer value;

  qpll_model dut (
    .ref_clk(ref_clk), .tail_en(tail_en), .tail_code(3'd4), .band(band), .preset_en(preset_en),
    .preset_sel(2'd0), .cp_en(cp_en), .trim(trim), .gate_en(1'b1), .fb(fb), .fb_j(fb_j),
    .in_window(in_window), .vctrl_low(vctrl_low), .vctrl_high(vctrl_high), .amp_low(amp_low),
    .amp_high(amp_high), .i_leads(i_leads), .cp_ready(cp_ready), .out_i(out_i), .out_q(out_q),
    .vtune(vtune), .freq_hz(freq_hz)
  );

  // log every rising edge
  always @(posedge fb) $display("EDGE fb %.6f", $realtime * 1e12);
  always @(posedge ref_clk) $display("EDGE ref %.6f", $realtime * 1e12);

  // reference from time zero, at the offset that places the step
  initial begin
    if (!$value$plusargs("ref_offset_ns=%f", offset_s)) $fatal(1, "ref_offset_ns is not given");
    ref_period_s = 1.0 / `RNM_REFERENCE_FREQ_HZ;
    #(offset_s * 1e-9);
    forever begin
      ref_clk = 1'b1;
      #(ref_period_s / 2.0) ref_clk = 1'b0;
      #(ref_period_s / 2.0);
    end
  end

  // Start the oscillator on the preset, then close the loop, or leave it open with closed=0
  initial begin
    if ($value$plusargs("band=%d", value)) band = value;
    if (!$value$plusargs("trim=%d", value)) $fatal(1, "trim is not given");
    trim = value;
    if (!$value$plusargs("tail_on_ns=%f", tail_on_s)) $fatal(1, "tail_on_ns is not given");
    if (!$value$plusargs("quiet_ns=%f", quiet_s)) $fatal(1, "quiet_ns is not given");
    if (!$value$plusargs("stop_ns=%f", stop_s)) $fatal(1, "stop_ns is not given");
    if (!$value$plusargs("closed=%d", value)) $fatal(1, "closed is not given");
    if (!(tail_on_s < quiet_s && quiet_s < stop_s)) $fatal(1, "tail_on_ns, quiet_ns and stop_ns must rise");
    #(tail_on_s * 1e-9) tail_en = 1'b1;
    #((quiet_s - tail_on_s) * 1e-9);
    if (value != 0) begin
      preset_en = 1'b0;
      cp_en = 1'b1;
      $display("STEP closed %.6f", $realtime * 1e12);
    end
    #((stop_s - quiet_s) * 1e-9);
    $display("STEP end");
    $finish;
  end

endmodule
