// Reset test of the logic
`timescale 1ns / 1ps

module logic_reset_tb;

  reg        rst_n;
  reg        ref_clk = 1'b0;
  reg        ref_run = 1'b1;
  reg        fb = 1'b0;
  reg  [3:0] fb_j = 4'b0000;
  reg  [3:0] reg_addr = 4'd0;
  wire       tail_en, preset_en, cp_en, gate_en, locked, lor, cal_fail, seq_fault;
  wire [2:0] tail_code, band;
  wire [1:0] preset_sel, trim;
  wire [7:0] reg_rdata;
  integer    unknown = 0;
  integer    samples = 0;

  // Inputs other than the clocks sit at fixed levels, so any unknown comes from the logic.
  qpll_logic logic_top (
    .rst_n(rst_n), .ref_clk(ref_clk), .fb(fb), .fb_j(fb_j), .cp_ready(1'b1), .in_window(1'b0),
    .vctrl_low(1'b0), .vctrl_high(1'b0), .amp_low(1'b1), .amp_high(1'b0), .i_leads(1'b1),
    .reg_addr(reg_addr), .reg_wdata(8'h00), .reg_write(1'b0),
    .tail_en(tail_en), .tail_code(tail_code), .band(band), .preset_en(preset_en), .preset_sel(preset_sel),
    .cp_en(cp_en), .trim(trim), .gate_en(gate_en), .locked(locked), .lor(lor), .cal_fail(cal_fail),
    .seq_fault(seq_fault), .reg_rdata(reg_rdata)
  );

  // 312.5 MHz reference, and fb with its Johnson state at 2.5 GHz
  always #1.6 if (ref_run) ref_clk = ~ref_clk;

  always #0.2 begin
    fb_j = {fb_j[2:0], ~fb_j[3]};
    fb = fb_j[3];
  end

  // count every output that is X or Z, and every address whose read data is
  task automatic sample(input string when);
    integer earlier, address;
    begin
      earlier = unknown;
      samples = samples + 1;
      if ($isunknown(tail_en))    begin unknown = unknown + 1; $display("  %s: tail_en is %b", when, tail_en); end
      if ($isunknown(tail_code))  begin unknown = unknown + 1; $display("  %s: tail_code is %b", when, tail_code); end
      if ($isunknown(band))       begin unknown = unknown + 1; $display("  %s: band is %b", when, band); end
      if ($isunknown(preset_en))  begin unknown = unknown + 1; $display("  %s: preset_en is %b", when, preset_en); end
      if ($isunknown(preset_sel)) begin unknown = unknown + 1; $display("  %s: preset_sel is %b", when, preset_sel); end
      if ($isunknown(cp_en))      begin unknown = unknown + 1; $display("  %s: cp_en is %b", when, cp_en); end
      if ($isunknown(trim))       begin unknown = unknown + 1; $display("  %s: trim is %b", when, trim); end
      if ($isunknown(gate_en))    begin unknown = unknown + 1; $display("  %s: gate_en is %b", when, gate_en); end
      if ($isunknown(locked))     begin unknown = unknown + 1; $display("  %s: locked is %b", when, locked); end
      if ($isunknown(lor))        begin unknown = unknown + 1; $display("  %s: lor is %b", when, lor); end
      if ($isunknown(cal_fail))   begin unknown = unknown + 1; $display("  %s: cal_fail is %b", when, cal_fail); end
      if ($isunknown(seq_fault))  begin unknown = unknown + 1; $display("  %s: seq_fault is %b", when, seq_fault); end
      for (address = 0; address < 16; address = address + 1) begin
        reg_addr = address;
        #0.01;
        if ($isunknown(reg_rdata)) begin
          unknown = unknown + 1;
          $display("  %s: reg_rdata at address %0d is %b", when, address, reg_rdata);
        end
      end
      reg_addr = 4'd0;
      $display("logic_reset_tb: %s, %0d unknown", when, unknown - earlier);
    end
  endtask

  initial begin
    // reset with the reference and fb running
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #300;
    sample("reset with reference");
    rst_n = 1'b1;
    #1000;
    sample("1 us after release with reference");

    // reset with no reference at all
    ref_run = 1'b0;
    #10 rst_n = 1'b0;
    #300;
    sample("reset without reference");
    rst_n = 1'b1;
    #1000;
    sample("1 us after release without reference");

    $display("logic_reset_tb: unknown outputs %0d over %0d samples", unknown, samples);
    $display("logic_reset_tb: end");
    $finish;
  end

endmodule
