// Closed-loop scenario testbench
`timescale 1s / 1fs

module tb_scenario;

  reg        rst_n;
  reg        ref_clk = 1'b0;
  wire       fb, in_window, vctrl_low, vctrl_high, amp_low, amp_high, i_leads, cp_ready;
  wire [3:0] fb_j;
  wire       out_i, out_q;
  real       vtune, freq_hz;

  wire       tail_en, preset_en, cp_en, logic_cp_en, gate_en;
  wire [2:0] tail_code, band;
  wire [1:0] preset_sel, trim;
  wire       locked, lor, cal_fail, seq_fault;

  real  ref_hz, ref_phase, release_s, max_s, settle_s, t_release, t_last_rise;
  real  t_first_lock = 0.0;
  real  t_pump_on = 0.0;
  real  t_pump_off = 0.0;
  real  ref_step = 0.0;
  real  t_ref_step = 0.0;
  reg   [255:0] mode;
  integer stop_after_fb, stuck_level;
  integer tail_starts = 0;
  reg   stop_request = 1'b0;
  reg   stopped = 1'b0;
  event never;

  qpll_model dut (
    .ref_clk(ref_clk), .tail_en(tail_en), .tail_code(tail_code), .band(band), .preset_en(preset_en),
    .preset_sel(preset_sel), .cp_en(cp_en), .trim(trim), .gate_en(gate_en), .fb(fb), .fb_j(fb_j),
    .in_window(in_window), .vctrl_low(vctrl_low), .vctrl_high(vctrl_high), .amp_low(amp_low),
    .amp_high(amp_high), .i_leads(i_leads), .cp_ready(cp_ready), .out_i(out_i), .out_q(out_q),
    .vtune(vtune), .freq_hz(freq_hz)
  );

`ifdef WITH_LOGIC
  // The pump may be held off through the first acquisition, so that it times out.
  reg pump_held = 1'b0;
  reg pump_ran = 1'b0;
  initial pump_held = $test$plusargs("hold_first_pump");
  assign cp_en = logic_cp_en & ~pump_held;

  always @(logic_cp_en) begin
    if (logic_cp_en === 1'b1) begin
      if (!pump_ran) t_pump_on = $realtime;
      pump_ran = 1'b1;
    end else if (logic_cp_en === 1'b0 && pump_ran && pump_held) begin
      pump_held = 1'b0;
      t_pump_off = $realtime;
      $display("result timeout_us=%.6f", (t_pump_off - t_pump_on) * 1e6);
    end
  end

  qpll_logic logic_top (
    .rst_n(rst_n), .ref_clk(ref_clk), .fb(fb), .fb_j(fb_j), .cp_ready(cp_ready), .in_window(in_window),
    .vctrl_low(vctrl_low), .vctrl_high(vctrl_high), .amp_low(amp_low), .amp_high(amp_high),
    .i_leads(i_leads), .reg_addr(4'd0), .reg_wdata(8'd0), .reg_write(1'b0), .tail_en(tail_en),
    .tail_code(tail_code), .band(band), .preset_en(preset_en), .preset_sel(preset_sel), .cp_en(logic_cp_en),
    .trim(trim), .gate_en(gate_en), .locked(locked), .lor(lor), .cal_fail(cal_fail),
    .seq_fault(seq_fault), .reg_rdata()
  );
`else
  // Manual driver: fixed band and tail code, preset released together with the pump enable
  reg       drive_tail = 1'b0;
  reg       drive_preset = 1'b1;
  reg       drive_cp = 1'b0;
  reg [2:0] drive_band = 3'd4;
  reg       drive_gate = 1'b0;
  real      preset_release_s, gate_open_s, gate_close_s;

  assign tail_en = drive_tail;
  assign tail_code = 3'd4;
  assign band = drive_band;
  assign preset_en = drive_preset;
  assign preset_sel = 2'd0;
  assign cp_en = drive_cp;
  assign trim = 2'd1;
  assign gate_en = drive_gate;
  assign locked = 1'b0;
  assign lor = 1'b0;
  assign cal_fail = 1'b0;
  assign seq_fault = 1'b0;

  initial begin : manual
    integer value;
    if ($value$plusargs("band=%d", value)) drive_band = value;
    if (!$value$plusargs("preset_release_ns=%f", preset_release_s)) preset_release_s = 400.0;
    preset_release_s = preset_release_s * 1e-9;
    wait (rst_n === 1'b1);
    drive_tail = 1'b1;
    #(preset_release_s);
    wait (cp_ready === 1'b1);
    drive_preset = 1'b0;
    drive_cp = 1'b1;
    $display("manual: preset released and pump enabled at %.3f ns", $realtime * 1e9);
  end

  // open and close the output gates at asked times, off the clock's grid
  initial begin : manual_gate
    if (!$value$plusargs("gate_open_ns=%f", gate_open_s)) gate_open_s = -1.0;
    if (!$value$plusargs("gate_close_ns=%f", gate_close_s)) gate_close_s = -1.0;
    if (gate_open_s > 0.0) begin
      #(gate_open_s * 1e-9) drive_gate = 1'b1;
      if (gate_close_s > gate_open_s) #((gate_close_s - gate_open_s) * 1e-9) drive_gate = 1'b0;
    end
  end
`endif

  // reference source, stopped on request after an edge of the asked level
  initial begin : reference
    real half;
    if (!$value$plusargs("ref_hz=%f", ref_hz)) ref_hz = 312.5e6;
    if (!$value$plusargs("ref_phase=%f", ref_phase)) ref_phase = 0.0;
    half = 0.5 / ref_hz;
    #(ref_phase / ref_hz);
    forever begin
      half = 0.5 / ref_hz;
      ref_clk = 1'b1;
      t_last_rise = $realtime;
      if (stop_request && stuck_level == 1) begin
        stopped = 1'b1;
        @(never);
      end
      #(half);
      ref_clk = 1'b0;
      if (stop_request && stuck_level == 0) begin
        stopped = 1'b1;
        @(never);
      end
      #(half);
    end
  end

  // reset release and the end of the run
  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "lock";
    if (!$value$plusargs("release_ns=%f", release_s)) release_s = 100.0;
    if (!$value$plusargs("max_us=%f", max_s)) max_s = 12.0;
    if (!$value$plusargs("settle_us=%f", settle_s)) settle_s = 0.0;
    if (!$value$plusargs("stop_after_fb=%d", stop_after_fb)) stop_after_fb = 0;
    if (!$value$plusargs("stuck=%d", stuck_level)) stuck_level = 1;
    release_s = release_s * 1e-9;
    max_s = max_s * 1e-6;
    settle_s = settle_s * 1e-6;

    // Assert reset after time zero, so that every flop sees the falling edge
    #(1e-12);
    rst_n = 1'b0;
    #(release_s);
    rst_n = 1'b1;
    t_release = $realtime;
    $display("tb: reset released at %.3f ns, reference %.6g Hz, mode %0s", t_release * 1e9, ref_hz, mode);
    #(max_s);
    $display("tb: timeout at %.3f us after reset release", max_s * 1e6);
    $finish;
  end

  always @(posedge tail_en) tail_starts = tail_starts + 1;

  // reference stepped by ref_step at the first pump enable, so that the loop rails in acquisition
  initial begin : reference_step
    if ($value$plusargs("ref_step=%f", ref_step) && ref_step != 0.0) begin
      wait (cp_en === 1'b1);
      t_ref_step = $realtime;
      ref_hz = ref_hz * (1.0 + ref_step);
      $display("tb: reference stepped by %.4f at %.3f us", ref_step, (t_ref_step - t_release) * 1e6);
    end
  end

  // Johnson state: one bit a step, on the legal walk
  integer johnson_steps = 0;
  integer johnson_errors = 0;
  reg [3:0] johnson_last = 4'b0000;
  always @(fb_j) begin
    if (rst_n === 1'b1) begin
      johnson_steps = johnson_steps + 1;
      if (fb_j !== {johnson_last[2:0], ~johnson_last[3]}) johnson_errors = johnson_errors + 1;
    end
    johnson_last = fb_j;
  end

  // narrowest output pulse, high or low, while the outputs run
  real t_out_i = 0.0, t_out_q = 0.0, narrowest = 1.0;
  always @(out_i) begin
    if (t_out_i > 0.0 && $realtime - t_out_i < narrowest) narrowest = $realtime - t_out_i;
    t_out_i = $realtime;
  end
  always @(out_q) begin
    if (t_out_q > 0.0 && $realtime - t_out_q < narrowest) narrowest = $realtime - t_out_q;
    t_out_q = $realtime;
  end

  // output edges before the first lock, and in all
  integer early_edges = 0;
  integer output_edges = 0;
  always @(posedge out_i or posedge out_q) begin
    output_edges = output_edges + 1;
    if (locked !== 1'b1 && rst_n === 1'b1 && t_first_lock == 0.0) early_edges = early_edges + 1;
  end

`ifdef WITH_LOGIC
  // clk_ref4 cycles the sequencer spends in each state, on request
  integer state_cycles = 0;
  reg [3:0] state_last = 4'd0;
  reg trace_states = 1'b0;
  initial trace_states = $test$plusargs("trace_states");
  always @(posedge logic_top.clk_ref4) if (trace_states && rst_n === 1'b1) begin
    if (logic_top.state_code !== state_last) begin
      $display("state code=%0d cycles=%0d band=%0d tail_code=%0d kicks=%0d", state_last, state_cycles, band,
               tail_code, logic_top.kicks);
      state_last = logic_top.state_code;
      state_cycles = 0;
    end
    state_cycles = state_cycles + 1;
  end
`endif

  // measurements
  initial begin : measure
    real v_mean, f_mean, t_fb0, t_fb1, t_stop, error, error_sum;
    integer run, k, edges;
    wait (rst_n === 1'b1);

    if (mode == "manual") begin
      #(max_s - 0.3e-6);
      @(posedge fb);
      t_fb0 = $realtime;
      edges = 0;
      v_mean = 0.0;
      run = 0;
      error_sum = 0.0;
      for (k = 0; k < 64; k = k + 1) begin
        @(posedge fb);
        edges = edges + 1;
        v_mean = v_mean + vtune;
        run = in_window ? run + 1 : 0;

        // fb lateness against the nearest reference edge
        error = $realtime - t_last_rise;
        if (error > 0.5 / ref_hz) error = error - 1.0 / ref_hz;
        error_sum = error_sum + error;
      end
      t_fb1 = $realtime;
      $display("result freq_hz=%.6f vtune_v=%.6f window_run=%0d phase_error_ps=%.4f", 32.0 * edges / (t_fb1 - t_fb0),
               v_mean / 64.0, run, error_sum / 64.0 * 1e12);
      $display("tb: end reached");
      $finish;
    end

    if (mode == "trace") begin
      for (k = 0; k < 128; k = k + 1) begin
        @(posedge fb);
        $display("edge t=%.15e vtune=%.9f at=%.15e", $realtime, vtune, dut.lpf.t_last);
      end
      $display("result johnson_steps=%0d johnson_errors=%0d output_edges=%0d narrowest_ps=%.3f", johnson_steps,
               johnson_errors, output_edges, narrowest * 1e12);
      $display("tb: end reached");
      $finish;
    end

    if (mode == "lock" || mode == "lock_point") begin
      wait (locked === 1'b1);
      t_first_lock = $realtime;
      $display("result lock_time_us=%.6f early_edges=%0d", ($realtime - t_release) * 1e6, early_edges);
`ifdef WITH_LOGIC
      $display("result amp_short=%b amp_alarm=%b tail_code=%0d kicks=%0d", logic_top.amp_short,
               logic_top.amp_alarm, tail_code, logic_top.kicks);
      $display("result lock_band=%0d lock_trim=%0d", band, trim);
      if (ref_step != 0.0) $display("result step_to_lock_us=%.6f", ($realtime - t_ref_step) * 1e6);
      if (trace_states)
        $display("state code=%0d cycles=%0d band=%0d tail_code=%0d kicks=%0d", state_last, state_cycles, band,
                 tail_code, logic_top.kicks);
`endif
      if (mode == "lock_point") begin
        #(settle_s);
        @(posedge fb);
        t_fb0 = $realtime;
        v_mean = 0.0;
        run = 0;
        edges = output_edges;
        error_sum = 0.0;
        for (k = 0; k < 64; k = k + 1) begin
          @(posedge fb);
          v_mean = v_mean + vtune;
          run = in_window ? run + 1 : 0;
          error = $realtime - t_last_rise;
          if (error > 0.5 / ref_hz) error = error - 1.0 / ref_hz;
          error_sum = error_sum + error;
        end
        t_fb1 = $realtime;
        $display("result band=%0d trim=%0d vtune_v=%.6f freq_hz=%.6f window_run=%0d locked=%b open_edges=%0d",
                 band, trim, v_mean / 64.0, 32.0 * 64 / (t_fb1 - t_fb0), run, locked, output_edges - edges);
        $display("result phase_error_ps=%.4f", error_sum / 64.0 * 1e12);
      end
      $display("tb: end reached");
      $finish;
    end

    if (mode == "lor") begin
      wait (locked === 1'b1);
      #(settle_s);
      if (lor !== 1'b0) begin
        $display("tb: lor is %b while locked, case void", lor);
        $finish;
      end
      @(posedge fb);
      for (k = 0; k < stop_after_fb; k = k + 1) @(posedge fb);
      stop_request = 1'b1;
      wait (stopped === 1'b1);
      t_stop = t_last_rise;
      fork : watch
        begin
          wait (lor === 1'b1);
          $display("result lor_periods=%.6f", ($realtime - t_stop) * ref_hz);
          $display("tb: end reached");
          $finish;
        end
        begin
          #(100.0 / ref_hz);
          $display("tb: lor still low 100 periods after the last reference edge");
          $finish;
        end
      join
    end

    if (mode == "startup") begin
      wait (cp_en === 1'b1 || locked === 1'b1 || seq_fault === 1'b1 || cal_fail === 1'b1);
      #(1e-9);
      $display("result i_leads=%b seq_fault=%b cal_fail=%b tail_starts=%0d at_us=%.6f", i_leads, seq_fault,
               cal_fail, tail_starts, ($realtime - t_release) * 1e6);
      $display("tb: end reached");
      $finish;
    end
  end

endmodule
