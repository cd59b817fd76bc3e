// Quadrature PLL control logic

module qpll_logic #(
  parameter int START_CYCLES      = 8,
  parameter int TAIL_START        = 0,
  parameter int AMP_STEP_CYCLES   = 4,
  parameter int SETTLE_CYCLES     = 2,
  parameter int PRESET_SETTLE_CYCLES = 8,
  parameter int WINDOW_CYCLES     = 40,
  parameter int SAR_WINDOW_CYCLES = 20,
  parameter int REACH_MARGIN      = 3,
  parameter int SLOPE_NOMINAL     = 32,
  parameter int ACQUIRE_TIMEOUT   = 400
) (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       fb,
  input  logic [3:0] fb_j,
  input  logic       cp_ready,
  input  logic       in_window,
  input  logic       vctrl_low,
  input  logic       vctrl_high,
  input  logic       amp_low,
  input  logic       amp_high,
  input  logic       i_leads,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,

  output logic       tail_en,
  output logic [2:0] tail_code,
  output logic [2:0] band,
  output logic       preset_en,
  output logic [1:0] preset_sel,
  output logic       cp_en,
  output logic [1:0] trim,
  output logic       gate_en,
  output logic       locked,
  output logic       lor,
  output logic       cal_fail,
  output logic       seq_fault,
  output logic [7:0] reg_rdata
);

  logic        ref_rst_n;
  logic        fb_rst_n;
  logic        clk_ref4;
  logic        clk_fb4;
  logic        ref4_rst_n;
  logic        fb4_rst_n;
  logic        force_n;

  logic        cp_ready_sync;
  logic        in_window_sync;
  logic        vctrl_low_sync;
  logic        vctrl_high_sync;
  logic        amp_low_sync;
  logic        amp_high_sync;
  logic        i_leads_sync;
  logic        lor_sync;
  logic        lor_request;
  logic        lor_request_sync;
  logic        lor_ack;
  logic        hold;
  logic        park;
  logic        park_request;

  logic [11:0] position;
  logic        monitor_clear;
  logic        lock_seen;
  logic        miss_loss;
  logic        rail_low;
  logic        rail_high;

  logic        enable;
  logic        manual_band_en;
  logic        manual_tail_en;
  logic        manual_trim_en;
  logic [2:0]  manual_band;
  logic [2:0]  manual_tail;
  logic [1:0]  manual_trim;

  logic [2:0]  seq_band;
  logic [2:0]  seq_tail_code;
  logic [1:0]  seq_trim;
  logic        pump_on;
  logic        amp_alarm;
  logic        amp_short;
  logic [11:0] last_count;
  logic [11:0] count_mid;
  logic [11:0] count_end;
  logic [1:0]  kicks;
  logic [3:0]  state_code;

  // clocks and resets
  qpll_reset_sync u_reset_sync_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  qpll_clkdiv4    u_div_ref (.clk(ref_clk), .rst_n(ref_rst_n), .clk_div(clk_ref4));
  qpll_reset_sync u_reset_sync_ref4 (.clk(clk_ref4), .rst_n(rst_n), .rst_n_sync(ref4_rst_n));

  qpll_reset_sync u_reset_sync_fb (.clk(fb), .rst_n(rst_n), .rst_n_sync(fb_rst_n));
  qpll_clkdiv4    u_div_fb (.clk(fb), .rst_n(fb_rst_n), .clk_div(clk_fb4));
  qpll_reset_sync u_reset_sync_fb4 (.clk(clk_fb4), .rst_n(rst_n), .rst_n_sync(fb4_rst_n));

  // Reset and every kick force lor at once, without waiting for a clock.
  qpll_reset_sync u_reset_sync_kick (.clk(clk_fb4), .rst_n(rst_n & tail_en), .rst_n_sync(force_n));

  // analog flags into clk_ref4
  qpll_sync u_sync_cp_ready   (.clk(clk_ref4), .rst_n(ref4_rst_n), .d(cp_ready),   .q(cp_ready_sync));
  qpll_sync u_sync_in_window  (.clk(clk_ref4), .rst_n(ref4_rst_n), .d(in_window),  .q(in_window_sync));
  qpll_sync u_sync_vctrl_low  (.clk(clk_ref4), .rst_n(ref4_rst_n), .d(vctrl_low),  .q(vctrl_low_sync));
  qpll_sync u_sync_vctrl_high (.clk(clk_ref4), .rst_n(ref4_rst_n), .d(vctrl_high), .q(vctrl_high_sync));
  qpll_sync u_sync_amp_low    (.clk(clk_ref4), .rst_n(ref4_rst_n), .d(amp_low),    .q(amp_low_sync));
  qpll_sync u_sync_amp_high   (.clk(clk_ref4), .rst_n(ref4_rst_n), .d(amp_high),   .q(amp_high_sync));
  qpll_sync u_sync_i_leads    (.clk(clk_ref4), .rst_n(ref4_rst_n), .d(i_leads),    .q(i_leads_sync));

  // loss of reference into clk_ref4
  qpll_sync #(.RESET_VALUE(1'b1)) u_sync_lor (
    .clk(clk_ref4), .rst_n(ref4_rst_n), .d(lor), .q(lor_sync)
  );
  qpll_sync u_sync_lor_request (
    .clk(clk_ref4), .rst_n(ref4_rst_n), .d(lor_request), .q(lor_request_sync)
  );

  // band counter
  qpll_band_counter u_band_counter (
    .fb(fb), .fb_rst_n(fb_rst_n), .fb_j(fb_j),
    .clk_ref4(clk_ref4), .ref4_rst_n(ref4_rst_n), .position(position)
  );

  // loss of reference, holdover and park in clk_fb4
  qpll_lor u_lor (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .clk_fb4(clk_fb4), .fb4_rst_n(fb4_rst_n), .force_n(force_n),
    .locked(locked), .park_request(park_request), .lor_ack(lor_ack),
    .lor(lor), .lor_request(lor_request), .hold(hold), .park(park)
  );

  qpll_lock_monitor u_lock_monitor (
    .clk(clk_ref4), .rst_n(ref4_rst_n), .clear(monitor_clear),
    .in_window(in_window_sync), .vctrl_low(vctrl_low_sync), .vctrl_high(vctrl_high_sync),
    .lock_seen(lock_seen), .miss_loss(miss_loss), .rail_low(rail_low), .rail_high(rail_high)
  );

  qpll_sequencer #(
    .START_CYCLES(START_CYCLES),
    .TAIL_START(TAIL_START),
    .AMP_STEP_CYCLES(AMP_STEP_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .PRESET_SETTLE_CYCLES(PRESET_SETTLE_CYCLES),
    .WINDOW_CYCLES(WINDOW_CYCLES),
    .SAR_WINDOW_CYCLES(SAR_WINDOW_CYCLES),
    .REACH_MARGIN(REACH_MARGIN),
    .SLOPE_NOMINAL(SLOPE_NOMINAL),
    .ACQUIRE_TIMEOUT(ACQUIRE_TIMEOUT)
  ) u_sequencer (
    .clk(clk_ref4), .rst_n(ref4_rst_n),
    .enable(enable), .manual_band_en(manual_band_en), .manual_tail_en(manual_tail_en),
    .cp_ready(cp_ready_sync), .amp_low(amp_low_sync), .amp_high(amp_high_sync),
    .i_leads(i_leads_sync), .lor(lor_sync), .lor_request(lor_request_sync),
    .position(position),
    .lock_seen(lock_seen), .miss_loss(miss_loss), .rail_low(rail_low), .rail_high(rail_high),
    .monitor_clear(monitor_clear),
    .tail_en(tail_en), .tail_code(seq_tail_code), .band(seq_band),
    .preset_en(preset_en), .preset_sel(preset_sel), .pump_on(pump_on), .trim(seq_trim),
    .locked(locked), .cal_fail(cal_fail), .seq_fault(seq_fault),
    .amp_alarm(amp_alarm), .amp_short(amp_short),
    .lor_ack(lor_ack), .park_request(park_request),
    .last_count(last_count), .count_mid(count_mid), .count_end(count_end),
    .kicks(kicks), .state_code(state_code)
  );

  qpll_regs u_regs (
    .clk(clk_ref4), .rst_n(ref4_rst_n),
    .addr(reg_addr), .wdata(reg_wdata), .write(reg_write),
    .enable(enable), .manual_band_en(manual_band_en), .manual_tail_en(manual_tail_en),
    .manual_trim_en(manual_trim_en), .manual_band(manual_band), .manual_tail(manual_tail),
    .manual_trim(manual_trim),
    .locked(locked), .lor(lor_sync), .cal_fail(cal_fail), .seq_fault(seq_fault),
    .amp_alarm(amp_alarm), .amp_short(amp_short),
    .band(band), .tail_code(tail_code), .trim(trim),
    .last_count(last_count), .count_mid(count_mid), .count_end(count_end),
    .state_code(state_code), .kicks(kicks), .rdata(reg_rdata)
  );

  // outputs
  // The pump enable joins clk_ref4's pump_on with clk_fb4's holdover in one gate, so the
  // preset release and the pump enable leave on the same clk_ref4 edge.
  assign cp_en     = pump_on & cp_ready_sync & ~hold;
  assign gate_en   = ~park;
  assign band      = manual_band_en ? manual_band : seq_band;
  assign tail_code = manual_tail_en ? manual_tail : seq_tail_code;
  assign trim      = manual_trim_en ? manual_trim : seq_trim;

endmodule
