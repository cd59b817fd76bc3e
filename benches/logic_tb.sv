// Logic testbench around the real-number models
`timescale 1s / 1fs

module logic_tb;

  localparam int    SETTLE_CYCLES = 2;
  localparam int    PRESET_SETTLE_CYCLES = 8;
  localparam int    WINDOW_CYCLES = 40;
  localparam int    SAR_WINDOW_CYCLES = 20;
  localparam int    SAR_SCALE     = WINDOW_CYCLES / SAR_WINDOW_CYCLES;
  localparam int    REACH_MARGIN  = 3;
  localparam int    TARGET        = WINDOW_CYCLES * 32;
  localparam real   LOCK_LIMIT_S  = 5e-6;
  localparam real   LOR_LIMIT     = 16.0;

  // sequencer state codes
  localparam [3:0] S_KICK   = 4'd3;
  localparam [3:0] S_SEARCH = 4'd5;
  localparam [3:0] S_COUNT  = 4'd6;
  localparam [3:0] S_ACQ    = 4'd12;
  localparam [1:0] P_SAR    = 2'd0;
  localparam [1:0] P_MID    = 2'd1;
  localparam [1:0] P_REACH  = 2'd2;
  localparam [1:0] P_NEAR   = 2'd3;

  // pins
  reg        rst_n = 1'b1;
  reg        ref_clk = 1'b0;
  wire       fb, in_window, vctrl_low, vctrl_high, model_amp_low, amp_high, model_i_leads, cp_ready;
  wire [3:0] fb_j;
  wire       out_i, out_q;
  real       vtune, freq_hz;
  wire       tail_en, preset_en, logic_cp_en, gate_en, locked, lor, cal_fail, seq_fault;
  wire [2:0] tail_code, band;
  wire [1:0] preset_sel, trim;
  reg  [3:0] reg_addr = 4'd0;
  reg  [7:0] reg_wdata = 8'd0;
  reg        reg_write = 1'b0;
  wire [7:0] reg_rdata;

  // faults the bench can place between logic and model
  // wrong_starts directed starts come up with Q leading, which the model itself only does on its
  // power-on start, and pump_allowed = 0 holds the pump off whatever the logic asks.
  reg        pump_allowed = 1'b1;
  integer    wrong_starts = 0;
  integer    tail_starts = 0;
  wire       i_leads = (tail_starts >= 1 && tail_starts <= wrong_starts) ? ~model_i_leads : model_i_leads;
  wire       cp_en = logic_cp_en & pump_allowed;

  // amp_low from the model, or with the amplitude scaled on every band but the calibration's band 4,
  // as the tank's resistance moves from band 4 toward the ends of the range
  real       amp_band_scale = 1.0;
  real       amp_low_v = 0.45;
  reg        amp_band_on = 1'b0;
  reg        band_amp_low = 1'b0;
  wire       amp_low = amp_band_on ? band_amp_low : model_amp_low;

  always @(tail_code or band or tail_en or amp_band_on)
    band_amp_low <= #5e-9 tail_en && model.vco.code_amplitude[tail_code] * (band == 3'd4 ? 1.0 : amp_band_scale)
                                     >= amp_low_v;

  qpll_logic #(.SETTLE_CYCLES(SETTLE_CYCLES), .PRESET_SETTLE_CYCLES(PRESET_SETTLE_CYCLES), .WINDOW_CYCLES(WINDOW_CYCLES), .SAR_WINDOW_CYCLES(SAR_WINDOW_CYCLES),
               .REACH_MARGIN(REACH_MARGIN))
  logic_top (
    .rst_n(rst_n), .ref_clk(ref_clk), .fb(fb), .fb_j(fb_j), .cp_ready(cp_ready), .in_window(in_window),
    .vctrl_low(vctrl_low), .vctrl_high(vctrl_high), .amp_low(amp_low), .amp_high(amp_high),
    .i_leads(i_leads), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
    .tail_en(tail_en), .tail_code(tail_code), .band(band), .preset_en(preset_en), .preset_sel(preset_sel),
    .cp_en(logic_cp_en), .trim(trim), .gate_en(gate_en), .locked(locked), .lor(lor), .cal_fail(cal_fail),
    .seq_fault(seq_fault), .reg_rdata(reg_rdata)
  );

  qpll_model model (
    .ref_clk(ref_clk), .tail_en(tail_en), .tail_code(tail_code), .band(band), .preset_en(preset_en),
    .preset_sel(preset_sel), .cp_en(cp_en), .trim(trim), .gate_en(gate_en), .fb(fb), .fb_j(fb_j),
    .in_window(in_window), .vctrl_low(vctrl_low), .vctrl_high(vctrl_high), .amp_low(model_amp_low),
    .amp_high(amp_high), .i_leads(model_i_leads), .cp_ready(cp_ready), .out_i(out_i), .out_q(out_q),
    .vtune(vtune), .freq_hz(freq_hz)
  );

  // reference source
  // The source ticks on its own grid while stopped, so a restart lands on the old grid unless
  // ref_shift_s moves it.
  real    ref_hz = 312.5e6;
  reg     ref_run = 1'b1;
  real    ref_shift_s = 0.0;
  real    last_ref_edge = 0.0;

  initial begin : reference
    real shift;
    forever begin
      shift = ref_shift_s;
      ref_shift_s = 0.0;
      #(0.5 / ref_hz + shift);
      if (ref_run) begin
        ref_clk = ~ref_clk;
        if (ref_clk) last_ref_edge = $realtime;
      end
    end
  end

  task automatic stop_reference(input reg level);
    begin
      if (level) @(posedge ref_clk);
      else @(negedge ref_clk);
      ref_run = 1'b0;
    end
  endtask

  task automatic start_reference(input real shift_s);
    begin
      ref_shift_s = shift_s;
      ref_run = 1'b1;
    end
  endtask

  // references of the band cases, from the runner's band table
  real    nearest_hz, band0_hz, rail0_hz, rail7_hz, manual_hz;

  // case bookkeeping
  string  case_name;
  string  failure;
  real    t_release;
  integer checks;

  task automatic require(input reg condition, input string reason);
    begin
      checks = checks + 1;
      if (!condition && failure == "") failure = reason;
    end
  endtask

  function automatic real since_release_us();
    since_release_us = ($realtime - t_release) * 1e6;
  endfunction

  // eighths of an fb period, counted straight from the Johnson state
  integer johnson_steps = 0;
  real    johnson_last = 0.0;
  real    johnson_period = 0.4e-9;

  always @(fb_j) begin
    if (johnson_last > 0.0) johnson_period = $realtime - johnson_last;
    johnson_last = $realtime;
    johnson_steps = johnson_steps + 1;
  end

  function automatic real johnson_position();
    real fraction;
    fraction = ($realtime - johnson_last) / johnson_period;
    if (fraction > 1.0) fraction = 1.0;
    johnson_position = johnson_steps + fraction;
  endfunction

  // settling before each count and before the pump enable
  // The preset settles vtune in up to 76 ns and the bank and tail in up to 20 ns. The tail code
  // must not move while a count runs.
  localparam real PRESET_SETTLE_S = 76e-9;
  localparam real CODE_SETTLE_S   = 20e-9;
  real    t_preset_select = 0.0;
  real    t_code_step = 0.0;
  reg     count_open = 1'b0;
  reg     count_spoilt = 1'b0;
  integer settle_errors = 0;
  integer spoilt_decisions = 0;

  // A count read with the reference stopped in its window may be read before the loss is reported,
  // but the search must restart before another count is read, the pump is enabled or cal_fail set.
  reg     spoilt_pending = 1'b0;

  always @(ref_run) if (!ref_run && count_open) count_spoilt = 1'b1;

  task automatic spoilt_stood(input string what);
    begin
      spoilt_decisions = spoilt_decisions + 1;
      spoilt_pending = 1'b0;
      $display("  %s followed a spoilt count at %.3f us", what, since_release_us());
    end
  endtask

  always @(logic_top.u_sequencer.state) if (logic_top.u_sequencer.state == S_SEARCH) spoilt_pending = 1'b0;
  always @(posedge logic_cp_en) if (spoilt_pending) spoilt_stood("the pump enable");
  always @(posedge cal_fail) if (spoilt_pending) spoilt_stood("cal_fail");

  always @(preset_sel or posedge preset_en) t_preset_select = $realtime;
  always @(band or tail_code) begin
    t_code_step = $realtime;
    if (rst_n && count_open) begin
      settle_errors = settle_errors + 1;
      $display("  band or tail code moved during a count at %.3f us", since_release_us());
    end
  end
  always @(posedge logic_cp_en) if (rst_n && $realtime - t_preset_select < PRESET_SETTLE_S) begin
    settle_errors = settle_errors + 1;
    $display("  pump enabled %.1f ns after a preset select", ($realtime - t_preset_select) * 1e9);
  end

  // the logic's counts against the bench's own
  // Mid counts run over the shorter window and are kept here, as in the logic, in reach-check units.
  integer count_start_steps, count_expected, count_window, count_scale, count_settle;
  real    count_start_position, count_true;
  integer count_errors = 0;
  integer counts = 0;
  integer reach_counts = 0;
  integer first_reach_expected = -1;
  real    first_reach_true = 0.0;
  integer first_reach_band = -1;
  integer second_reach_preset = -1;
  integer count_preset;
  integer reach_code = -1;
  integer count_band [0:31];
  integer count_value [0:31];
  real    count_real [0:31];
  integer count_purpose [0:31];
  event   first_reach_done;
  event   count_done;

  always @(posedge logic_top.clk_ref4) begin
    if (logic_top.u_sequencer.state != S_COUNT) count_open = 1'b0;
    if (logic_top.u_sequencer.state == S_COUNT) begin
      count_scale = logic_top.u_sequencer.purpose == P_REACH ? 1 : SAR_SCALE;
      count_window = logic_top.u_sequencer.purpose == P_REACH ? WINDOW_CYCLES : SAR_WINDOW_CYCLES;
      count_settle = logic_top.u_sequencer.long_wait ? PRESET_SETTLE_CYCLES : SETTLE_CYCLES;
      if (logic_top.u_sequencer.timer == count_settle - 1) begin
        count_start_steps = johnson_steps;
        count_start_position = johnson_position();
        count_preset = preset_sel;
        count_open = 1'b1;
        count_spoilt = !ref_run;
        if (logic_top.u_sequencer.purpose == P_REACH) reach_code = tail_code;
        if ($realtime - t_preset_select < PRESET_SETTLE_S) begin
          settle_errors = settle_errors + 1;
          $display("  count opened %.1f ns after a preset select", ($realtime - t_preset_select) * 1e9);
        end
        if ($realtime - t_code_step < CODE_SETTLE_S) begin
          settle_errors = settle_errors + 1;
          $display("  count opened %.1f ns after a band or tail code step", ($realtime - t_code_step) * 1e9);
        end
      end
      if (logic_top.u_sequencer.timer == count_settle - 1 + count_window) begin
        count_open = 1'b0;
        count_expected = count_scale * (johnson_steps - count_start_steps);
        count_true = count_scale * (johnson_position() - count_start_position);
      end
    end
    if (logic_top.u_sequencer.count_done) begin
      if (counts < 32) begin
        count_band[counts] = band;
        count_value[counts] = count_expected;
        count_real[counts] = count_true;
        count_purpose[counts] = logic_top.u_sequencer.purpose;
      end
      counts = counts + 1;
      -> count_done;
      if (spoilt_pending) spoilt_stood("a count");
      spoilt_pending = count_spoilt;
      if (count_spoilt) $display("  count %0d read with the reference stopped in its window", counts);
      if (logic_top.u_sequencer.count != count_expected[11:0]) begin
        count_errors = count_errors + 1;
        $display("  count %0d read %0d, Johnson state gives %0d", counts,
                 logic_top.u_sequencer.count, count_expected);
      end
      if (logic_top.u_sequencer.purpose != P_REACH)
        $display("  mid count %0d: band %0d count %0d (%.2f) at %.3f us", counts, band, count_expected, count_true,
                 since_release_us());
      if (logic_top.u_sequencer.purpose == P_REACH) begin
        reach_counts = reach_counts + 1;
        $display("  reach check %0d: band %0d preset %0d count %0d (%.2f) at %.3f us", reach_counts, band,
                 count_preset, count_expected, count_true, since_release_us());
        if (reach_counts == 1) begin
          first_reach_expected = count_expected;
          first_reach_true = count_true;
          first_reach_band = band;
          -> first_reach_done;
        end
        if (reach_counts == 2) second_reach_preset = count_preset;
      end
    end
  end

  // sequence history
  integer searches = 0;
  integer kicks_seen = 0;
  integer calibrated_code = -1;
  integer lock_count = 0;
  integer unlocks = 0;
  real    t_first_lock = -1.0;
  real    t_last_lock = -1.0;
  real    t_last_unlock = -1.0;
  reg     cp_en_seen = 1'b0;
  reg     gate_seen = 1'b0;
  integer gate_opened_unlocked = 0;
  integer parked_edges = 0;
  real    t_gate_closed = 0.0;
  real    t_lor_rise = -1.0;
  integer tail_code_steps = 0;
  real    t_tail_code = 0.0;
  integer tail_step_errors = 0;

  // A search starts with its first trial count, in band 4 at the top bit.
  always @(posedge logic_top.clk_ref4)
    if (rst_n && logic_top.u_sequencer.state == S_COUNT && logic_top.u_sequencer.purpose == P_SAR &&
        logic_top.u_sequencer.sar_bit == 2'd2 && logic_top.u_sequencer.timer == 9'd0)
      searches = searches + 1;

  always @(negedge tail_en) if (rst_n) begin
    if (kicks_seen == 0) calibrated_code = tail_code;
    kicks_seen = kicks_seen + 1;
  end
  always @(posedge tail_en) if (rst_n) tail_starts = tail_starts + 1;

  always @(posedge locked) begin
    lock_count = lock_count + 1;
    t_last_lock = $realtime;
    if (t_first_lock < 0.0) t_first_lock = $realtime;
  end

  always @(negedge locked) if (rst_n) begin
    unlocks = unlocks + 1;
    t_last_unlock = $realtime;
  end

  always @(posedge cp_en) cp_en_seen = 1'b1;

  // gate opens only while locked reads high
  always @(posedge gate_en) begin
    gate_seen = 1'b1;
    if (!locked) gate_opened_unlocked = gate_opened_unlocked + 1;
  end

  // The model's gate retimes on the output clock, so allow one output period after closing.
  always @(negedge gate_en) t_gate_closed = $realtime;
  always @(posedge out_i or posedge out_q) begin
    if (!gate_en && $realtime - t_gate_closed > 4e-9) parked_edges = parked_edges + 1;
  end

  always @(posedge lor) t_lor_rise = $realtime;

  // Once locked has fallen, the park latch must close the gate within a few clk_fb4 cycles.
  real    open_unlocked_s = 0.0;
  integer open_unlocked = 0;

  always begin
    #10e-9;
    if (rst_n && gate_en === 1'b1 && locked === 1'b0) begin
      open_unlocked_s = open_unlocked_s + 10e-9;
      if (open_unlocked_s > 60e-9 && open_unlocked_s < 75e-9) open_unlocked = open_unlocked + 1;
    end else open_unlocked_s = 0.0;
  end

  // The sequencer must never move the band or the preset while the outputs run. A manual band from the
  // registers is applied at once by design, so the registers case turns the watch off.
  integer moved_open = 0;
  reg     watch_moves = 1'b1;

  always @(band or preset_en) if (rst_n && watch_moves && gate_en === 1'b1) moved_open = moved_open + 1;

  // amplitude calibration steps once every 4 clk_ref4 cycles
  always @(tail_code) if (rst_n && logic_top.u_sequencer.state == 4'd2) begin
    if (tail_code_steps > 0 && ($realtime - t_tail_code) * ref_hz / 4.0 < 3.5) tail_step_errors = tail_step_errors + 1;
    tail_code_steps = tail_code_steps + 1;
    t_tail_code = $realtime;
  end

  // register port on clk_ref4
  task automatic write_register(input [3:0] addr, input [7:0] data);
    begin
      @(negedge logic_top.clk_ref4);
      reg_addr = addr;
      reg_wdata = data;
      reg_write = 1'b1;
      @(negedge logic_top.clk_ref4);
      reg_write = 1'b0;
    end
  endtask

  task automatic read_register(input [3:0] addr, output [7:0] data);
    begin
      @(negedge logic_top.clk_ref4);
      reg_addr = addr;
      #1e-9;
      data = reg_rdata;
    end
  endtask

  // start from reset with the reference at hz
  task automatic reset_and_release(input real hz);
    begin
      ref_hz = hz;
      #1e-12;
      rst_n = 1'b0;
      #100e-9;
      count_errors = 0;
      settle_errors = 0;
      spoilt_decisions = 0;
      spoilt_pending = 1'b0;
      count_open = 1'b0;
      counts = 0;
      reach_counts = 0;
      searches = 0;
      kicks_seen = 0;
      calibrated_code = -1;
      reach_code = -1;
      tail_starts = 0;
      lock_count = 0;
      unlocks = 0;
      t_first_lock = -1.0;
      cp_en_seen = 1'b0;
      gate_seen = 1'b0;
      gate_opened_unlocked = 0;
      parked_edges = 0;
      open_unlocked = 0;
      moved_open = 0;
      watch_moves = 1'b1;
      tail_code_steps = 0;
      tail_step_errors = 0;
      rst_n = 1'b1;
      t_release = $realtime;
    end
  endtask

  task automatic wait_lock(input real limit_s);
    real t_end;
    begin
      t_end = $realtime + limit_s;
      while (!locked && $realtime < t_end) #10e-9;
    end
  endtask

  task automatic wait_time(input real span_s);
    #(span_s);
  endtask

  // checks shared by the locking cases
  task automatic check_locked(input real hz, input string label);
    real error;
    begin
      if (locked === 1'b1)
        $display("  %s: locked since %.3f us in band %0d, trim %0d, tail code %0d, vtune %.3f V", label,
                 (t_last_lock - t_release) * 1e6, band, trim, tail_code, vtune);
      require(locked === 1'b1, $sformatf("%s: not locked at %.2f us", label, since_release_us()));
      error = freq_hz / (32.0 * hz) - 1.0;
      require(error < 1e-3 && error > -1e-3,
              $sformatf("%s: oscillator %.4f GHz against %.4f GHz", label, freq_hz * 1e-9, 32.0 * hz * 1e-9));
      require(vtune > 0.3 && vtune < 0.8, $sformatf("%s: vtune %.3f V outside the window", label, vtune));
    end
  endtask

  task automatic check_common(input string label);
    begin
      require(count_errors == 0, $sformatf("%s: %0d counts differ from the Johnson state", label, count_errors));
      require(spoilt_decisions == 0, $sformatf("%s: %0d steps taken on a count spoilt by a loss of reference",
                                               label, spoilt_decisions));
      require(settle_errors == 0, $sformatf("%s: %0d counts or pump enables before their settling", label,
                                            settle_errors));
      require(gate_opened_unlocked == 0, $sformatf("%s: gate opened while unlocked", label));
      require(parked_edges == 0, $sformatf("%s: %0d output edges while parked", label, parked_edges));
      require(open_unlocked == 0, $sformatf("%s: outputs open while unlocked %0d times", label, open_unlocked));
      require(moved_open == 0, $sformatf("%s: band or preset moved %0d times with the outputs open", label, moved_open));
    end
  endtask

  // pump trim by the nearest-ratio rule, from the registers' counts
  function automatic [1:0] expected_trim(input integer mid, input integer end_count);
    real ratio;
    integer slope;
    begin
      slope = end_count > mid ? end_count - mid : mid - end_count;
      ratio = slope == 0 ? 10.0 : 32.0 / slope;
      if (ratio >= 1.625) expected_trim = 2'd3;
      else if (ratio >= 1.25) expected_trim = 2'd2;
      else if (ratio >= 0.875) expected_trim = 2'd1;
      else expected_trim = 2'd0;
    end
  endfunction

  // cases
  task automatic case_lock(input real hz);
    integer mid, end_count;
    begin
      reset_and_release(hz);
      wait_lock(LOCK_LIMIT_S);
      require(locked === 1'b1, $sformatf("no lock within %.1f us", LOCK_LIMIT_S * 1e6));
      if (locked) $display("  locked at %.3f us in band %0d, trim %0d, tail code %0d", since_release_us(), band, trim,
                           tail_code);
      wait_time(1e-6);
      check_locked(hz, "1 us after lock");
      require(unlocks == 0, "lock dropped");
      require(gate_en === 1'b1, "outputs still parked while locked");
      require(kicks_seen == 1, $sformatf("%0d kicks, expected 1", kicks_seen));
      mid = logic_top.u_sequencer.count_mid;
      end_count = logic_top.u_sequencer.count_end;
      require(trim == expected_trim(mid, end_count),
              $sformatf("trim %0d from counts %0d and %0d, expected %0d", trim, mid, end_count,
                        expected_trim(mid, end_count)));
      check_common("lock");
    end
  endtask

  task automatic case_cal_fail(input real hz);
    begin
      reset_and_release(hz);
      wait_time(8e-6);
      require(cal_fail === 1'b1, "cal_fail not set");
      require(lock_count == 0, "locked");
      require(!gate_seen, "outputs opened");
      require(!cp_en_seen, "pump enabled");
      check_common("cal_fail");
    end
  endtask

  task automatic case_sequence(input integer wrong, input reg expect_fault);
    begin
      wrong_starts = wrong;
      reset_and_release(312.5e6);
      wait_lock(LOCK_LIMIT_S + 1e-6);
      wait_time(1e-6);
      if (expect_fault) begin
        require(seq_fault === 1'b1, "seq_fault not set");
        require(kicks_seen == 3, $sformatf("%0d kicks before seq_fault, expected 3", kicks_seen));
        require(lock_count == 0, "locked");
        require(!gate_seen, "outputs opened");
        require(!cp_en_seen, "pump enabled");
      end else begin
        require(seq_fault === 1'b0, "seq_fault set");
        require(kicks_seen == wrong + 1, $sformatf("%0d kicks, expected %0d", kicks_seen, wrong + 1));
        require(t_first_lock > 0.0 && t_first_lock - t_release <= LOCK_LIMIT_S,
                "no lock within 5 us on the retry path");
        require(model_i_leads === 1'b1, "I does not lead Q at the end");
        check_locked(312.5e6, "after the retry");
      end
      check_common("sequence");
    end
  endtask

  // reach check at an exact count, by trimming the reference between tries
  // The runner gives a bank whose reach above mid window is short of half a band step, and a
  // reference near the count, because the nearest band of the typical bank always reaches.
  task automatic find_reach(input integer want, output real hz, output reg hit);
    real aim;
    integer attempt;
    begin
      if (!$value$plusargs("reach_start_hz=%f", hz)) hz = 312.5e6;
      hit = 1'b0;
      for (attempt = 0; attempt < 6 && !hit; attempt = attempt + 1) begin
        reset_and_release(hz);
        fork : first_reach
          @(first_reach_done);
          #6e-6;
        join_any
        disable first_reach;
        if (first_reach_expected == want && reach_counts >= 1) hit = 1'b1;
        else if (reach_counts >= 1) begin
          aim = want + 0.02 + 0.03 * attempt;
          hz = hz * first_reach_true / aim;
          $display("  try %0d: count %0d, reference moved to %.6f MHz", attempt, first_reach_expected, hz * 1e-6);
        end
      end
      require(hit, $sformatf("reference trim did not reach count %0d", want));
    end
  endtask

  task automatic case_reach(input integer want);
    real hz;
    reg hit;
    begin
      find_reach(want, hz, hit);
      if (hit) begin
        wait_lock(LOCK_LIMIT_S);
        wait_time(0.5e-6);
        if (want >= TARGET + REACH_MARGIN) begin
          require(reach_counts == 1, $sformatf("%0d reach checks, expected 1", reach_counts));
          require(band == first_reach_band, $sformatf("band %0d, expected %0d", band, first_reach_band));
        end else begin
          require(reach_counts == 2, $sformatf("%0d reach checks, expected 2", reach_counts));
          require(band == first_reach_band + 1, $sformatf("band %0d, expected %0d", band, first_reach_band + 1));
          require(second_reach_preset == 1, "second reach check not at the low end");
        end
        check_locked(hz, "after the reach check");
      end
      check_common("reach");
    end
  endtask

  // wait up to 6 us for the pump enable
  task automatic wait_pump_enable;
    begin
      fork : pump_enable
        @(posedge logic_cp_en);
        #6e-6;
      join_any
      disable pump_enable;
      require(logic_cp_en === 1'b1, "pump never enabled");
    end
  endtask

  // reference step at the preset release, so the loop rails during acquisition
  // The step must carry the target past the top of the chosen band from its mid-window lock point.
  task automatic case_rail_acquire(input real step);
    integer first_band;
    begin
      reset_and_release(312.5e6);
      wait_pump_enable();
      first_band = band;
      ref_hz = 312.5e6 * (1.0 + step);
      $display("  reference stepped %.1f%% at %.3f us in band %0d", 100.0 * step, since_release_us(), first_band);
      wait_lock(6e-6);
      wait_time(0.5e-6);
      require(band > first_band, $sformatf("band %0d did not step up from %0d", band, first_band));
      require(searches == 1, $sformatf("%0d searches, expected 1", searches));
      check_locked(312.5e6 * (1.0 + step), "after the rail");
      check_retrim(first_band);
      check_common("rail");
    end
  endtask

  // mid and reach counts taken again in the locked band after a rail step, and the trim from them
  task automatic check_retrim(input integer first_band);
    integer k, mid_at, reach_at;
    begin
      mid_at = -1;
      reach_at = -1;
      for (k = 0; k < counts && k < 32; k = k + 1) begin
        if (count_purpose[k] == P_MID && count_band[k] == band) mid_at = k;
        if (count_purpose[k] == P_REACH && count_band[k] == band) reach_at = k;
      end
      require(mid_at >= 0 && reach_at > mid_at,
              $sformatf("no mid and reach counts in band %0d after the step from band %0d", band, first_band));
      if (mid_at >= 0 && reach_at > mid_at) begin
        require(logic_top.u_sequencer.count_mid == count_value[mid_at] &&
                logic_top.u_sequencer.count_end == count_value[reach_at],
                $sformatf("trim counts %0d and %0d are not band %0d's %0d and %0d", logic_top.u_sequencer.count_mid,
                          logic_top.u_sequencer.count_end, band, count_value[mid_at], count_value[reach_at]));
        require(trim == expected_trim(count_value[mid_at], count_value[reach_at]),
                $sformatf("trim %0d after the rail step, expected %0d from counts %0d and %0d", trim,
                          expected_trim(count_value[mid_at], count_value[reach_at]), count_value[mid_at],
                          count_value[reach_at]));
      end
    end
  endtask

  // reference step at the preset release in a band with no band beyond it toward the rail
  task automatic case_rail_end(input real hz, input real step, input integer expect_band);
    begin
      reset_and_release(hz);
      wait_pump_enable();
      require(band == expect_band, $sformatf("acquiring in band %0d, expected %0d", band, expect_band));
      ref_hz = hz * (1.0 + step);
      $display("  reference stepped %.1f%% at %.3f us in band %0d", 100.0 * step, since_release_us(), band);
      wait_time(4e-6);
      require(cal_fail === 1'b1, "cal_fail not set on a rail with no band left");
      require(lock_count == 0, "locked");
      require(!gate_seen, "outputs opened");
      require(cp_en === 1'b0, "pump still enabled");
      require(searches == 1, $sformatf("%0d searches, expected 1", searches));
      check_common("rail at the end band");
    end
  endtask

  // reference dropped for gap_s three cycles (or +drop_lead) before the real end of a count: the
  // second coarse count (which 0), the first reach count (1) or the second (2)
  task automatic drop_in_count(input integer which, input real gap_s, output reg found);
    integer end_at, lead;
    real    gap_ns;
    begin
      if (!$value$plusargs("drop_lead=%d", lead)) lead = 3;
      if ($value$plusargs("drop_gap_ns=%f", gap_ns)) gap_s = gap_ns * 1e-9;
      found = 1'b0;
      fork : look
        while (!found) begin
          @(posedge logic_top.clk_ref4);
          end_at = logic_top.u_sequencer.end_time - 2;
          if (logic_top.u_sequencer.state == S_COUNT && logic_top.u_sequencer.timer == end_at - lead &&
              ((which == 0 && logic_top.u_sequencer.purpose == P_SAR && counts == 1) ||
               (which == 1 && logic_top.u_sequencer.purpose == P_REACH && reach_counts == 0) ||
               (which == 2 && logic_top.u_sequencer.purpose == P_REACH && reach_counts == 1)))
            found = 1'b1;
        end
        #8e-6;
      join_any
      disable look;
      require(found, $sformatf("count %0d to drop the reference in never ran", which));
      if (found) begin
        stop_reference(1'b0);
        $display("  reference stopped for %.2f us at %.3f us, in band %0d", gap_s * 1e6, since_release_us(), band);
        wait_time(gap_s);
        start_reference(0.0);
      end
    end
  endtask

  // lock after a count voided by a loss of reference, with the trim from unspoilt counts
  task automatic check_after_void(input real hz);
    integer slope;
    begin
      wait_lock(8e-6);
      wait_time(0.5e-6);
      require(searches >= 2, $sformatf("%0d searches, the spoilt count was not voided", searches));
      require(cal_fail === 1'b0, "cal_fail set");
      check_locked(hz, "after the loss");
      slope = logic_top.u_sequencer.count_end - logic_top.u_sequencer.count_mid;
      require(slope < 160 && slope > -160, $sformatf("trim taken from counts %0d and %0d",
                                                     logic_top.u_sequencer.count_mid,
                                                     logic_top.u_sequencer.count_end));
      require(trim == expected_trim(logic_top.u_sequencer.count_mid, logic_top.u_sequencer.count_end),
              $sformatf("trim %0d, expected %0d", trim, expected_trim(logic_top.u_sequencer.count_mid,
                                                                     logic_top.u_sequencer.count_end)));
    end
  endtask

  task automatic case_lor_coarse();
    reg found;
    begin
      reset_and_release(312.5e6);
      drop_in_count(0, 0.3e-6, found);
      if (found) check_after_void(312.5e6);
      check_common("loss in a coarse count");
    end
  endtask

  // The reach cases' bank and reference, short by three counts at the first reach check, so that the
  // search steps up a band and counts again at the low end. The count read on the rerun may differ
  // by one from the trimmed one, since the reference starts on another phase of the bench's grid.
  task automatic case_lor_reach(input integer which);
    real hz;
    reg hit, found;
    integer expect_band;
    begin
      find_reach(TARGET + REACH_MARGIN - 3, hz, hit);
      if (hit) begin
        expect_band = first_reach_band + 1;
        reset_and_release(hz);
        drop_in_count(which, 0.3e-6, found);
        if (found) begin
          check_after_void(hz);
          require(band == expect_band, $sformatf("locked in band %0d, expected %0d", band, expect_band));
        end
      end
      check_common("loss in a reach count");
    end
  endtask

  task automatic case_lor_cal_fail();
    real t_fail;
    begin
      reset_and_release(350e6);
      fork : fail
        @(posedge cal_fail);
        #8e-6;
      join_any
      disable fail;
      require(cal_fail === 1'b1, "cal_fail not set");
      if (cal_fail === 1'b1) begin
        wait_time(0.2e-6);
        stop_reference(1'b0);
        wait_time(1e-6);
        start_reference(0.0);
        wait_time(0.2e-6);
        require(searches >= 2, "search not restarted after the loss");
        wait_time(6e-6);
        require(cal_fail === 1'b1, "cal_fail not set again");
      end
      require(lock_count == 0, "locked");
      require(!gate_seen, "outputs opened");
      require(!cp_en_seen, "pump enabled");
      check_common("loss in cal_fail");
    end
  endtask

  // amplitude step on the chosen band, whose amplitude is scale times band 4's
  task automatic case_amplitude_band(input real hz, input real scale, input integer shift);
    begin
      amp_band_on = 1'b1;
      amp_band_scale = scale;
      if (!$value$plusargs("amp_low_v=%f", amp_low_v)) failure = "no amp_low_v";
      reset_and_release(hz);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      require(band != 4, "band 4 chosen, where the amplitude is not scaled");
      require(tail_code == calibrated_code + shift,
              $sformatf("tail code %0d in band %0d, expected %0d from the calibrated %0d", tail_code, band,
                        calibrated_code + shift, calibrated_code));
      require(reach_code == tail_code, $sformatf("reach count at tail code %0d, locked at %0d", reach_code,
                                                 tail_code));
      require(!logic_top.amp_short && !logic_top.amp_alarm, "amplitude flag set");
      check_locked(hz, "after the amplitude step");
      check_common("amplitude on the chosen band");
    end
  endtask

  // slow reference ramp in lock until vctrl rails
  task automatic case_rail_lock(input real span);
    integer first_band, step;
    begin
      reset_and_release(312.5e6);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      first_band = band;
      for (step = 1; step <= 200; step = step + 1) begin
        #10e-9;
        ref_hz = 312.5e6 * (1.0 + span * step / 200.0);
      end
      wait_time(1e-6);
      require(unlocks >= 1, "lock never dropped");
      require(searches >= 2, "search not restarted");
      wait_lock(8e-6);
      wait_time(0.5e-6);
      require(band > first_band, $sformatf("band %0d, expected above %0d", band, first_band));
      check_locked(312.5e6 * (1.0 + span), "after the ramp");
      check_common("rail in lock");
    end
  endtask

  task automatic case_amplitude(input integer expect_code);
    begin
      reset_and_release(312.5e6);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      require(tail_code == expect_code, $sformatf("tail code %0d, expected %0d", tail_code, expect_code));
      require(tail_step_errors == 0, "tail code stepped faster than every 4 cycles");
      require(!logic_top.amp_short && !logic_top.amp_alarm, "amplitude flag set");
      check_locked(312.5e6, "after calibration");
      check_common("amplitude");
    end
  endtask

  // reference loss in lock after lead more periods, back on the old grid shifted by shift_s
  task automatic case_lor(input real gap_s, input real shift_s, input reg level, input integer lead);
    real t_stop, vtune_hold, periods;
    integer unlocks_before;
    begin
      reset_and_release(312.5e6);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      require(locked === 1'b1, "no lock before the loss");
      unlocks_before = unlocks;
      repeat (lead) @(posedge ref_clk);
      stop_reference(level);
      t_stop = last_ref_edge;
      t_lor_rise = -1.0;
      wait_time(0.1e-6);
      vtune_hold = vtune;
      wait_time(gap_s - 0.1e-6);
      periods = t_lor_rise < 0.0 ? 1e9 : (t_lor_rise - t_stop) * ref_hz;
      $display("  lor after %.2f reference periods", periods);
      require(periods <= LOR_LIMIT, $sformatf("lor after %.2f reference periods", periods));
      require(gate_en === 1'b0, "outputs not parked during the loss");
      require(cp_en === 1'b0, "pump not held during the loss");
      require(vtune - vtune_hold < 0.005 && vtune_hold - vtune < 0.005, "vtune drifted in holdover");
      start_reference(shift_s);
      wait_time(0.2e-6);
      require(unlocks > unlocks_before, "locked did not fall after the return");
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      require(t_last_lock > t_stop + gap_s, "no new lock after the return");
      require(gate_en === 1'b1, "outputs still parked after relock");
      check_locked(312.5e6, "after the return");
      check_common("loss of reference");
    end
  endtask

  // A burst of 5 reference edges gives at most one moving sample, so lor must hold through it.
  task automatic case_lor_burst();
    integer falls;
    begin
      reset_and_release(312.5e6);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      stop_reference(1'b0);
      wait_time(0.5e-6);
      require(lor === 1'b1, "no lor before the burst");
      falls = 0;
      fork : burst
        forever @(negedge lor) falls = falls + 1;
        begin
          ref_run = 1'b1;
          repeat (5) @(posedge ref_clk);
          @(negedge ref_clk);
          ref_run = 1'b0;
          wait_time(0.3e-6);
        end
      join_any
      disable burst;
      require(falls == 0, "lor cleared on a burst of 5 reference edges");
      require(gate_en === 1'b0, "outputs opened on the burst");
      start_reference(0.0);
      wait_time(0.2e-6);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      check_locked(312.5e6, "after the burst");
      check_common("reference burst");
    end
  endtask

  // Three missing reference edges set lor while the phase stays near the window, so only
  // lor itself can clear locked and let the park latch see it low.
  task automatic case_lor_glitch();
    integer unlocks_before;
    begin
      reset_and_release(312.5e6);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      unlocks_before = unlocks;
      t_lor_rise = -1.0;
      stop_reference(1'b0);
      #(3.0 / ref_hz);
      start_reference(0.0);
      wait_time(0.3e-6);
      require(t_lor_rise > 0.0, "no lor on three missing edges");
      require(unlocks > unlocks_before, "locked did not fall after lor");
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      require(gate_en === 1'b1, "outputs still parked after relock");
      check_locked(312.5e6, "after the glitch");
      check_common("reference glitch");
    end
  endtask

  // Half a period of reference phase step in lock, a loss of lock through in_window alone
  task automatic case_phase_step();
    begin
      reset_and_release(312.5e6);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      t_lor_rise = -1.0;
      ref_shift_s = 0.5 / ref_hz;
      wait_time(0.3e-6);
      require(unlocks >= 1, "lock held through a half-period phase step");
      require(t_lor_rise < 0.0, "lor on a phase step");
      require(searches >= 2, "search not restarted");
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      check_locked(312.5e6, "after the phase step");
      check_common("phase step");
    end
  endtask

  // first SAR count exactly on the target, which keeps band 4's bit
  task automatic case_sar_at_target();
    real hz;
    integer attempt;
    reg hit;
    begin
      hz = 312.5e6;
      hit = 1'b0;
      for (attempt = 0; attempt < 6 && !hit; attempt = attempt + 1) begin
        reset_and_release(hz);
        fork : first_count
          @(count_done);
          #6e-6;
        join_any
        disable first_count;
        if (counts >= 1 && count_value[0] == TARGET) hit = 1'b1;
        else if (counts >= 1) begin
          hz = hz * count_real[0] / (TARGET + 0.02 + 0.03 * attempt);
          $display("  try %0d: count %0d, reference moved to %.6f MHz", attempt, count_value[0], hz * 1e-6);
        end
      end
      require(hit, "reference trim did not reach the target count");
      if (hit) begin
        require(count_band[0] == 4, $sformatf("first trial in band %0d", count_band[0]));
        fork : second_count
          @(count_done);
          #2e-6;
        join_any
        disable second_count;
        require(counts >= 2 && count_band[1] == 6,
                $sformatf("second trial in band %0d, expected 6 with the top bit kept", count_band[1]));
        wait_lock(LOCK_LIMIT_S);
        wait_time(0.5e-6);
        check_locked(hz, "after the search");
      end
      check_common("count on the target");
    end
  endtask

  // mid counts of a band pair summing to want, by trimming the reference between tries
  // A sum below twice the target puts the target above the pair's midpoint, so the upper band
  // is nearer, and a tie keeps the lower band.
  task automatic case_nearest(input real start_hz, input integer lower, input integer want);
    real hz, sum_true;
    integer attempt, k, sum, lower_count, upper_count, chosen, expected;
    reg hit;
    begin
      hz = start_hz;
      hit = 1'b0;
      for (attempt = 0; attempt < 8 && !hit; attempt = attempt + 1) begin
        reset_and_release(hz);
        fork : first_reach
          @(first_reach_done);
          #6e-6;
        join_any
        disable first_reach;
        lower_count = -1;
        upper_count = -1;
        sum_true = 0.0;
        for (k = 0; k < counts && k < 32; k = k + 1) begin
          if (count_purpose[k] != P_REACH && count_band[k] == lower) begin
            lower_count = count_value[k];
            sum_true = sum_true + count_real[k];
          end
          if (count_purpose[k] != P_REACH && count_band[k] == lower + 1) begin
            upper_count = count_value[k];
            sum_true = sum_true + count_real[k];
          end
        end
        if (lower_count < 0 || upper_count < 0) begin
          $display("  try %0d: bands %0d and %0d not both counted", attempt, lower, lower + 1);
          hz = hz * (lower_count < 0 ? 0.99 : 1.01);
        end else begin
          sum = lower_count + upper_count;
          if (sum == want && reach_counts >= 1) hit = 1'b1;
          else begin
            hz = hz * sum_true / (want + SAR_SCALE * (0.5 - 0.1 * attempt));
            $display("  try %0d: counts %0d and %0d, reference moved to %.6f MHz", attempt, lower_count,
                     upper_count, hz * 1e-6);
          end
        end
      end
      require(hit, $sformatf("reference trim did not reach a mid count sum of %0d", want));
      if (hit) begin
        chosen = first_reach_band;
        expected = want < 2 * TARGET ? lower + 1 : lower;
        $display("  counts %0d and %0d around %0d, band %0d chosen", lower_count, upper_count, TARGET, chosen);
        require(chosen == expected, $sformatf("band %0d chosen, expected %0d", chosen, expected));
        wait_lock(LOCK_LIMIT_S);
        wait_time(0.5e-6);
        // The chosen band may still fall short at its reach check and step, which the reach cases cover.
        require(band == expected || reach_counts >= 2,
                $sformatf("locked in band %0d after %0d reach checks, expected %0d", band, reach_counts, expected));
        check_locked(hz, "after the nearest band");
      end
      check_common("nearest band");
    end
  endtask

  function automatic integer distance(input integer count);
    distance = count > TARGET ? count - TARGET : TARGET - count;
  endfunction

  // Every trial fails below band 1, so band 0 must be counted before the nearer band is taken.
  task automatic case_band0_count(input real hz, input integer expected);
    integer k, made;
    begin
      reset_and_release(hz);
      fork : first_reach
        @(first_reach_done);
        #6e-6;
      join_any
      disable first_reach;
      require(reach_counts >= 1, "no reach check");
      made = -1;
      for (k = 0; k < counts && k < 32; k = k + 1)
        if (count_purpose[k] == P_NEAR) made = k;
      require(counts >= 4 && made == 3, $sformatf("band 0 counted as count %0d, expected 4", made + 1));
      if (made == 3) begin
        require(count_band[0] == 4 && count_band[1] == 2 && count_band[2] == 1 && count_band[3] == 0,
                $sformatf("counts in bands %0d %0d %0d %0d", count_band[0], count_band[1], count_band[2],
                          count_band[3]));
        require(first_reach_band == expected, $sformatf("band %0d chosen, expected %0d", first_reach_band,
                                                        expected));
        require((distance(count_value[2]) < distance(count_value[3])) == (expected == 1),
                $sformatf("band %0d chosen from counts %0d and %0d", first_reach_band, count_value[3],
                          count_value[2]));
      end
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      require(band == expected, $sformatf("locked in band %0d, expected %0d", band, expected));
      check_locked(hz, "after the band 0 count");
      check_common("band 0 count");
    end
  endtask

  task automatic case_lor_reset();
    begin
      ref_run = 1'b0;
      reset_and_release(312.5e6);
      #5e-9;
      require(lor === 1'b1, "lor low with no reference at reset");
      wait_time(2e-6);
      require(lor === 1'b1, "lor cleared with no reference");
      require(tail_en === 1'b1, "tail off with no reference");
      require(gate_en === 1'b0, "outputs open with no reference");
      start_reference(0.0);
      t_release = $realtime;
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      require(lor === 1'b0, "lor still set after the reference came");
      check_locked(312.5e6, "after the reference came");
      check_common("no reference at reset");
    end
  endtask

  task automatic case_lor_kick();
    begin
      reset_and_release(312.5e6);
      fork : first_kick
        @(negedge tail_en);
        #2e-6;
      join_any
      disable first_kick;
      require(tail_en === 1'b0, "no kick within 2 us");
      ref_run = 1'b0;
      #2e-9;
      require(lor === 1'b1, "lor low during the kick");
      wait_time(2e-6);
      require(lor === 1'b1, "lor cleared with no reference");
      require(gate_en === 1'b0, "outputs open with no reference");
      start_reference(0.3e-9);
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      check_locked(312.5e6, "after the reference came back");
      check_common("reference lost in a kick");
    end
  endtask

  task automatic case_pump_off();
    begin
      pump_allowed = 1'b0;
      reset_and_release(312.5e6);
      wait_time(12e-6);
      require(lock_count == 0, "locked with the pump off");
      require(!gate_seen, "outputs opened with the pump off");
      check_common("pump off");
    end
  endtask

  task automatic case_registers();
    reg [7:0] value;
    begin
      reset_and_release(312.5e6);
      watch_moves = 1'b0;
      wait_time(0.1e-6);
      read_register(4'h0, value);
      require(value == 8'h01, $sformatf("control reads %h after reset", value));
      read_register(4'h1, value);
      require(value == 8'h04, $sformatf("manual reads %h after reset", value));
      read_register(4'h2, value);
      require(value == 8'h01, $sformatf("trim reads %h after reset", value));
      read_register(4'hF, value);
      require(value == 8'h00, $sformatf("unused address reads %h", value));
      wait_lock(LOCK_LIMIT_S);
      read_register(4'h3, value);
      require(value[0] == locked && value[1] == 1'b0 && value[5:2] == 4'b0,
              $sformatf("status reads %h in lock", value));
      read_register(4'h4, value);
      require(value == {trim, tail_code, band}, $sformatf("codes read %h against pins %h", value,
                                                           {trim, tail_code, band}));
      read_register(4'h5, value);
      require(value == logic_top.u_sequencer.last_count[7:0], "count low byte");
      read_register(4'h6, value);
      require(value == {4'b0, logic_top.u_sequencer.last_count[11:8]}, "count high byte");

      // manual codes
      write_register(4'h1, 8'h35);
      write_register(4'h2, 8'hFE);
      write_register(4'h0, 8'hFF);
      read_register(4'h0, value);
      require(value == 8'h0F, $sformatf("control reads %h after writing ff", value));
      read_register(4'h1, value);
      require(value == 8'h35, $sformatf("manual reads %h after writing 35", value));
      read_register(4'h2, value);
      require(value == 8'h02, $sformatf("trim reads %h after writing fe", value));
      require(band == 3'd5 && tail_code == 3'd3 && trim == 2'd2,
              $sformatf("pins band %0d tail %0d trim %0d under manual control", band, tail_code, trim));

      // disable, then run on a manual band
      write_register(4'h0, 8'h00);
      wait_time(0.1e-6);
      require(locked === 1'b0 && cp_en === 1'b0, "still running with enable cleared");
      read_register(4'hB, value);
      require(value[3:0] == 4'd0, $sformatf("sequencer state %0d with enable cleared", value[3:0]));
      ref_hz = manual_hz;
      write_register(4'h1, 8'h03);
      write_register(4'h0, 8'h03);
      t_release = $realtime;
      wait_lock(LOCK_LIMIT_S);
      wait_time(0.5e-6);
      require(band == 3'd3, $sformatf("band %0d on manual band 3", band));
      check_locked(manual_hz, "manual band");
      read_register(4'h3, value);
      require(value[0] == 1'b1, $sformatf("status reads %h in manual lock", value));
      check_common("registers");
    end
  endtask

  // Stop a case that hangs, with its one CASE line.
  localparam real WATCHDOG_S = 50e-6;

  initial begin : watchdog
    #(WATCHDOG_S);
    $display("CASE %s FAIL no end after %.0f us", case_name, WATCHDOG_S * 1e6);
    $display("logic_tb: end after %0d checks at %.3f us", checks, $realtime * 1e6);
    $finish;
  end

  // run the case named on the command line
  initial begin : run
    checks = 0;
    failure = "";
    if (!$value$plusargs("nearest_hz=%f", nearest_hz)) nearest_hz = 311.14e6;
    if (!$value$plusargs("band0_hz=%f", band0_hz)) band0_hz = 295.9375e6;
    if (!$value$plusargs("rail0_hz=%f", rail0_hz)) rail0_hz = 292.35e6;
    if (!$value$plusargs("rail7_hz=%f", rail7_hz)) rail7_hz = 335.86e6;
    if (!$value$plusargs("manual_hz=%f", manual_hz)) manual_hz = 312.5e6;
    if (!$value$plusargs("case=%s", case_name)) case_name = "lock_10g0";
    $display("logic_tb: case %s", case_name);
    if (case_name == "lock_9g8") case_lock(306.25e6);
    else if (case_name == "lock_10g0") case_lock(312.5e6);
    else if (case_name == "lock_10g2") case_lock(318.75e6);
    else if (case_name == "cal_fail_high") case_cal_fail(350e6);
    else if (case_name == "cal_fail_low") case_cal_fail(270e6);
    else if (case_name == "sequence_retry") case_sequence(1, 1'b0);
    else if (case_name == "sequence_fault") case_sequence(3, 1'b1);
    else if (case_name == "sequence_power_on") case_sequence(0, 1'b0);
    else if (case_name == "reach_short") case_reach(TARGET + REACH_MARGIN - 1);
    else if (case_name == "reach_at") case_reach(TARGET + REACH_MARGIN);
    else if (case_name == "reach_past") case_reach(TARGET + REACH_MARGIN + 1);
    else if (case_name == "rail_acquire") case_rail_acquire(0.035);
    else if (case_name == "rail_lock") case_rail_lock(0.035);
    else if (case_name == "nearest_upper") case_nearest(nearest_hz, 3, 2 * TARGET - SAR_SCALE);
    else if (case_name == "nearest_lower") case_nearest(nearest_hz, 3, 2 * TARGET + SAR_SCALE);
    else if (case_name == "nearest_tie") case_nearest(nearest_hz, 3, 2 * TARGET);
    else if (case_name == "band0_count") case_band0_count(band0_hz, 1);
    else if (case_name == "amplitude_slow") case_amplitude(7);
    else if (case_name == "amplitude_fast") case_amplitude(0);
    else if (case_name == "lor_short_0") case_lor(1e-6, 0.0, 1'b0, 0);
    else if (case_name == "lor_short_90") case_lor(1e-6, 0.8e-9, 1'b1, 1);
    else if (case_name == "lor_short_180") case_lor(1e-6, 1.6e-9, 1'b0, 2);
    else if (case_name == "lor_short_270") case_lor(1e-6, 2.4e-9, 1'b1, 3);
    else if (case_name == "lor_long") case_lor(20e-6, 0.71e-9, 1'b0, 1);
    else if (case_name == "lor_burst") case_lor_burst();
    else if (case_name == "lor_glitch") case_lor_glitch();
    else if (case_name == "phase_step") case_phase_step();
    else if (case_name == "sar_at_target") case_sar_at_target();
    else if (case_name == "lor_reset") case_lor_reset();
    else if (case_name == "lor_kick") case_lor_kick();
    else if (case_name == "pump_off") case_pump_off();
    else if (case_name == "registers") case_registers();
    else if (case_name == "lor_coarse") case_lor_coarse();
    else if (case_name == "lor_reach_first") case_lor_reach(1);
    else if (case_name == "lor_reach_second") case_lor_reach(2);
    else if (case_name == "lor_reach_late") case_lor_reach(2);
    else if (case_name == "lor_cal_fail") case_lor_cal_fail();
    else if (case_name == "rail_band0") case_rail_end(rail0_hz, -0.05, 0);
    else if (case_name == "rail_band7") case_rail_end(rail7_hz, 0.05, 7);
    else if (case_name == "amplitude_band_low") case_amplitude_band(306.25e6, 0.84, 1);
    else if (case_name == "amplitude_band_high") case_amplitude_band(318.75e6, 1.18, -1);
    else failure = "unknown case";
    if (failure == "") $display("CASE %s PASS", case_name);
    else $display("CASE %s FAIL %s", case_name, failure);
    $display("logic_tb: end after %0d checks at %.3f us", checks, $realtime * 1e6);
    $finish;
  end

endmodule
