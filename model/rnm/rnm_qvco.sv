// Quadrature oscillator with its first dividers
`timescale 1s / 1fs
`include "model_params.svh"

// The phase is a real count of oscillator cycles. From each update the frequency runs as
// f + fdot*t + fddot*t^2/2, so the phase is a cubic in time, and the next divided edge is placed
// where the cubic crosses its threshold: div4_edge toggles at each rising edge of the 2.5 GHz clock
// into the TSPC (every 4 cycles), the I output runs at a thirty-second of the rate (every 16 cycles),
// and Q a quarter cycle behind I when I leads. An update before a pending edge places that edge again
// from the new segment.
module rnm_qvco (
  input  wire       tail_en,
  input  wire [2:0] tail_code,
  input  wire [2:0] band,
  input  real       vtune,
  input  real       vtune_slope,
  input  real       vtune_curve,
  input  real       vtune_time,
  input  wire       update,
  output reg        div4_edge = 1'b0,
  output reg        clk_i = 1'b0,
  output reg        clk_q = 1'b0,
  output reg        amp_low,
  output reg        amp_high,
  output real       freq_hz,
  output real       amplitude
);

  localparam int POINTS = `RNM_VCO_POINTS;
  localparam int BANDS = `RNM_VCO_BANDS;

  real table_v [0:POINTS-1];
  real table_f [0:BANDS*POINTS-1];
  real code_amplitude [0:7];
  real code_tail [0:7];

  real phase, t_seg, f_seg, fdot_seg, fddot_seg;
  real bank_offset, bank_tau, heat, start_tau, amplitude_target;
  real t_on, q_shift;
  integer n_ck, n_q;
  integer band_now, start_band, seed, starts, wrong_start;
  integer ck_serial, q_serial, wake_serial;
  integer ck_fired, q_fired, wake_fired;
  reg running, i_first, ready, low_next, high_next, forced, hold_wrong, count_given;
  integer wrong_count;

  function integer segment(input real v);
    integer k;
    begin
      k = 0;
      while (k < POINTS - 2 && v > table_v[k + 1]) k = k + 1;
      segment = k;
    end
  endfunction

  // gain of the band's curve at v, extended past the table with the end segments
  function real gain_at(input integer b, input real v);
    integer k;
    begin
      k = segment(v);
      gain_at = (table_f[b * POINTS + k + 1] - table_f[b * POINTS + k]) / (table_v[k + 1] - table_v[k]);
    end
  endfunction

  function real base(input integer b, input real v);
    integer k;
    begin
      k = segment(v);
      base = table_f[b * POINTS + k] + gain_at(b, v) * (v - table_v[k]);
    end
  endfunction

  // amplitude and tail current of each code, as measured
  function real target_amplitude(input integer code);
    target_amplitude = code_tail[code] < `RNM_VCO_START_MIN_A ? 0.0 : code_amplitude[code];
  endfunction

  function real uniform(input integer unused);
    reg [31:0] r;
    begin
      r = $random(seed);
      uniform = r / 4294967296.0;
    end
  endfunction

  // Phase at tau after the segment start
  function real advance_phase(input real tau);
    advance_phase = phase + tau * (f_seg + tau * (0.5 * fdot_seg + tau * fddot_seg / 6.0));
  endfunction

  // Time after the segment start at which the phase reaches a threshold, Newton steps on the cubic
  // from a guess at the frequency of the segment's present end
  function real crossing(input real threshold, input real guess, input integer steps);
    real tau;
    integer k;
    begin
      tau = guess;
      for (k = 0; k < steps; k = k + 1)
        tau = tau - (advance_phase(tau) - threshold) / (f_seg + tau * (fdot_seg + 0.5 * tau * fddot_seg));
      crossing = tau;
    end
  endfunction

  function real first_guess(input real threshold);
    first_guess = (threshold - phase) / f_seg;
  endfunction

  // The next tick follows the last at the frequency reached there, so one step suffices
  function real next_guess(input real cycles);
    real tau;
    begin
      tau = $realtime - t_seg;
      next_guess = tau + cycles / (f_seg + tau * (fdot_seg + 0.5 * tau * fddot_seg));
    end
  endfunction

  // Delay from now until tau after the segment start
  function real later(input real tau);
    real wait_time;
    begin
      wait_time = tau - ($realtime - t_seg);
      later = wait_time > 0.0 ? wait_time : 0.0;
    end
  endfunction

  // Bring the phase and the slow states up to now
  task sync;
    real dt;
    begin
      dt = $realtime - t_seg;
      if (dt > 0.0) begin
        if (running) phase = advance_phase(dt);
        if (bank_offset != 0.0) begin
          bank_offset = bank_offset * $exp(-dt / bank_tau);
          if (bank_offset < 1.0 && bank_offset > -1.0) bank_offset = 0.0;
        end
        if (`RNM_VCO_THERMAL_SHIFT_HZ != 0.0)
          heat = (tail_en ? 1.0 : 0.0) + (heat - (tail_en ? 1.0 : 0.0)) * $exp(-dt / `RNM_VCO_THERMAL_TAU_S);
        if (amplitude != amplitude_target)
          amplitude = amplitude_target + (amplitude - amplitude_target) * $exp(-dt / start_tau);
      end
      t_seg = $realtime;
    end
  endtask

  // Draw the order of a new start
  task begin_oscillation;
    begin
      starts = starts + 1;
      forced = wrong_start > 0 && starts >= wrong_start
               && (starts < wrong_start + wrong_count || (!count_given && `RNM_VCO_I_LEADS_AFTER_WRONG_START < 0.5));
      if (forced)
        i_first = 1'b0;
      else if (uniform(0) < `RNM_VCO_DIRECTED_SHARE)
        i_first = 1'b1;
      else
        i_first = uniform(0) < 0.5;
      q_shift = i_first ? 0.25 : -0.25;
      running = 1'b1;

      // the dividers pick up from the next thresholds past the present phase
      n_ck = $rtoi(phase / 4.0) + 1;
      n_q = $rtoi((phase - q_shift) / 16.0) + 1;
    end
  endtask

  // Place the next divider and Q edges from the present segment
  task place_edges;
    begin
      ck_serial = ck_serial + 1;
      q_serial = q_serial + 1;
      if (running) begin
        ck_fired <= #(later(crossing(4.0 * n_ck, first_guess(4.0 * n_ck), 2))) ck_serial;
        q_fired <= #(later(crossing(16.0 * n_q + q_shift, first_guess(16.0 * n_q + q_shift), 2))) q_serial;
      end
    end
  endtask

  // New segment from the present vtune, bank, temperature and amplitude
  task resegment;
    integer b;
    real wake, age, v_now, slope_now;
    begin
      // vtune carried from the filter's last update to now
      age = $realtime - vtune_time;
      v_now = vtune + age * (vtune_slope + 0.5 * age * vtune_curve);
      slope_now = vtune_slope + age * vtune_curve;

      amplitude_target = tail_en ? target_amplitude(tail_code) : 0.0;
      if (!running && tail_en && amplitude_target > 0.0 && amplitude >= 0.5 * amplitude_target)
        begin_oscillation();
      if (running && !i_first && `RNM_VCO_I_LEADS_AFTER_WRONG_START > 0.5 && !(forced && hold_wrong)
          && $realtime - t_on >= `RNM_VCO_STARTUP_S) begin
        i_first = 1'b1;
        q_shift = 0.25;
      end
      if (band_now < 0 && ^band !== 1'bx) band_now = band;
      b = band_now < 0 ? 0 : band_now;
      f_seg = base(b, v_now) + bank_offset + `RNM_VCO_THERMAL_SHIFT_HZ * (1.0 - heat);
      fdot_seg = gain_at(b, v_now) * slope_now - bank_offset / bank_tau
                 - `RNM_VCO_THERMAL_SHIFT_HZ * ((tail_en ? 1.0 : 0.0) - heat) / `RNM_VCO_THERMAL_TAU_S;
      fddot_seg = gain_at(b, v_now) * vtune_curve + bank_offset / (bank_tau * bank_tau)
                  + `RNM_VCO_THERMAL_SHIFT_HZ * ((tail_en ? 1.0 : 0.0) - heat)
                    / (`RNM_VCO_THERMAL_TAU_S * `RNM_VCO_THERMAL_TAU_S);
      if (f_seg < 1e9) f_seg = 1e9;
      freq_hz = running ? f_seg : 0.0;

      // the detector's flags follow the amplitude after its delay
      if ((amplitude >= `RNM_VCO_AMP_LOW_V) != low_next) begin
        low_next = amplitude >= `RNM_VCO_AMP_LOW_V;
        amp_low <= #(`RNM_VCO_DETECTOR_DELAY_S) low_next;
      end
      if ((amplitude >= `RNM_VCO_AMP_HIGH_V) != high_next) begin
        high_next = amplitude >= `RNM_VCO_AMP_HIGH_V;
        amp_high <= #(`RNM_VCO_DETECTOR_DELAY_S) high_next;
      end
      place_edges();

      // Wake on its own while the amplitude, the bank or the temperature still moves
      wake = 0.0;
      if (amplitude_target - amplitude > 1e-4 || amplitude - amplitude_target > 1e-4) wake = start_tau / 4.0;
      else if (bank_offset != 0.0) wake = bank_tau / 4.0;
      else if (running && !i_first && `RNM_VCO_I_LEADS_AFTER_WRONG_START > 0.5 && !(forced && hold_wrong))
        wake = `RNM_VCO_STARTUP_S / 4.0;
      else if (`RNM_VCO_THERMAL_SHIFT_HZ != 0.0 && (heat < 0.999 && tail_en))
        wake = `RNM_VCO_THERMAL_TAU_S / 8.0;
      wake_serial = wake_serial + 1;
      if (wake > 0.0) wake_fired <= #(wake) wake_serial;
    end
  endtask

  initial begin
    `RNM_VCO_TABLE(table_v, table_f)
    `RNM_VCO_AMPLITUDE_TABLE(code_amplitude, code_tail)
    // settle_s is the time a band or vtune step takes to settle, startup_s the tail's start-up
    bank_tau = `RNM_VCO_SETTLE_S / 5.0;
    start_tau = `RNM_VCO_STARTUP_S / 3.0;
    phase = 0.0;
    t_seg = 0.0;
    f_seg = 1e9;
    fdot_seg = 0.0;
    fddot_seg = 0.0;
    bank_offset = 0.0;
    heat = 0.0;
    amplitude = 0.0;
    amplitude_target = 0.0;
    freq_hz = 0.0;
    t_on = 0.0;
    q_shift = 0.25;
    n_ck = 1;
    n_q = 1;
    starts = 0;
    ck_serial = 0;
    q_serial = 0;
    wake_serial = 0;
    ck_fired = 0;
    q_fired = 0;
    wake_fired = 0;
    running = 1'b0;
    i_first = 1'b1;
    amp_low = 1'b0;
    amp_high = 1'b0;
    low_next = 1'b0;
    high_next = 1'b0;
    if (!$value$plusargs("rnm_seed=%d", seed)) seed = 1;
    if (!$value$plusargs("rnm_start_band=%d", start_band)) start_band = -1;

    // The bench can force a run of starts, counted from the first, into the wrong order, and hold
    // them there past the sequence check where the transistors would recover. A single forced start
    // stands for a start that the directed start lost, and where the transistors show no recovery
    // from a wrong start it is held through every retry, since a kick only repeats the same start.
    if (!$value$plusargs("rnm_wrong_start=%d", wrong_start)) wrong_start = 0;
    if ($test$plusargs("rnm_wrong_first_start")) wrong_start = 1;
    count_given = $value$plusargs("rnm_wrong_count=%d", wrong_count);
    if (!count_given) wrong_count = 1;
    hold_wrong = $test$plusargs("rnm_hold_wrong");
    forced = 1'b0;
    band_now = start_band;
    ready = 1'b1;
  end

  // edges: the divider every 4 cycles, I toggling on every fourth of them
  always @(ck_fired) if (ck_fired == ck_serial && running) begin
    div4_edge = ~div4_edge;
    if (n_ck % 4 == 0) clk_i = (n_ck % 8 == 0);
    n_ck = n_ck + 1;
    ck_serial = ck_serial + 1;
    ck_fired <= #(later(crossing(4.0 * n_ck, next_guess(4.0), 1))) ck_serial;
  end

  always @(q_fired) if (q_fired == q_serial && running) begin
    clk_q = (n_q % 2 == 0);
    n_q = n_q + 1;
    q_serial = q_serial + 1;
    q_fired <= #(later(crossing(16.0 * n_q + q_shift, next_guess(16.0), 1))) q_serial;
  end

  always @(update) if (ready) begin
    sync();
    resegment();
  end

  always @(wake_fired) if (ready && wake_fired == wake_serial) begin
    sync();
    resegment();
  end

  // The bank moves to the new band's curve over its settling time, so the frequency stays continuous
  always @(band) if (ready && ^band !== 1'bx) begin : rebank
    real previous, age, v_now;
    sync();
    age = $realtime - vtune_time;
    v_now = vtune + age * (vtune_slope + 0.5 * age * vtune_curve);
    if (band_now >= 0) begin
      previous = base(band_now, v_now) + bank_offset;
      bank_offset = previous - base(band, v_now);
    end
    band_now = band;
    resegment();
  end

  always @(posedge tail_en) if (ready) begin
    sync();
    t_on = $realtime;
    resegment();
  end

  always @(negedge tail_en) if (ready) begin
    sync();
    running = 1'b0;
    amplitude = 0.0;
    resegment();
  end

  always @(tail_code) if (ready) begin
    sync();
    resegment();
  end

endmodule
