// Start-up sequencer and band search

module qpll_sequencer #(
  parameter int START_CYCLES      = 8,
  parameter int TAIL_START        = 0,
  parameter int AMP_STEP_CYCLES   = 4,
  parameter int KICK_CYCLES       = 2,
  parameter int SEQ_CYCLES        = 4,
  parameter int SEQ_TIMEOUT       = 48,
  parameter int MAX_KICKS         = 3,
  parameter int SETTLE_CYCLES     = 2,
  parameter int PRESET_SETTLE_CYCLES = 8,
  parameter int TUNE_CODES        = 2,
  parameter int ACQUIRE_GUARD     = 8,
  parameter int WINDOW_CYCLES     = 40,
  parameter int SAR_WINDOW_CYCLES = 20,
  parameter int REACH_MARGIN      = 3,
  parameter int SLOPE_NOMINAL     = 32,
  parameter int RAIL_BLANK        = 24,
  parameter int ACQUIRE_TIMEOUT   = 400
) (
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        enable,
  input  logic        manual_band_en,
  input  logic        manual_tail_en,

  // synchronised inputs
  input  logic        cp_ready,
  input  logic        amp_low,
  input  logic        amp_high,
  input  logic        i_leads,
  input  logic        lor,
  input  logic        lor_request,
  input  logic [11:0] position,

  // lock monitor
  input  logic        lock_seen,
  input  logic        miss_loss,
  input  logic        rail_low,
  input  logic        rail_high,
  output logic        monitor_clear,

  output logic        tail_en,
  output logic [2:0]  tail_code,
  output logic [2:0]  band,
  output logic        preset_en,
  output logic [1:0]  preset_sel,
  output logic        pump_on,
  output logic [1:0]  trim,
  output logic        locked,
  output logic        cal_fail,
  output logic        seq_fault,
  output logic        amp_alarm,
  output logic        amp_short,
  output logic        lor_ack,
  output logic        park_request,
  output logic [11:0] last_count,
  output logic [11:0] count_mid,
  output logic [11:0] count_end,
  output logic [1:0]  kicks,
  output logic [3:0]  state_code
);

  // Each count covers WINDOW_CYCLES clk_ref4 cycles of 4 reference periods and
  // reads 8 eighths for each of the 32 oscillator periods in a reference period.
  // Mid counts only have to tell bands 3% apart, so they run over the shorter
  // SAR_WINDOW_CYCLES and are scaled up to the reach check's units as they are read.
  localparam logic [11:0] TARGET       = 12'(WINDOW_CYCLES * 32);
  localparam logic [11:0] REACH_HIGH   = 12'(WINDOW_CYCLES * 32 + REACH_MARGIN);
  localparam logic [11:0] REACH_LOW    = 12'(WINDOW_CYCLES * 32 - REACH_MARGIN);
  localparam int          SAR_SCALE    = WINDOW_CYCLES / SAR_WINDOW_CYCLES;
  localparam int          LATENCY      = 2;

  // The park request takes its own flop, two clk_fb4 flops and the park latch to close the gates,
  // about 55 ns
  localparam int          PARK_WAIT    = 5;

  // A count starts SETTLE_CYCLES after a band or tail code step, or PRESET_SETTLE_CYCLES after a
  // preset select, since the preset buffer settles vtune to 2 mV in up to 76 ns.
  localparam int          SHORT_START  = SETTLE_CYCLES + LATENCY - 1;
  localparam int          LONG_START   = PRESET_SETTLE_CYCLES + LATENCY - 1;
  localparam int          TUNE_READY   = PRESET_SETTLE_CYCLES - SETTLE_CYCLES - 1;

  // cal_fail from a count is held back as long as the pump enable would be, so that a loss
  // reported late voids it before it shows
  localparam int          FAIL_GUARD   = PRESET_SETTLE_CYCLES - LATENCY + ACQUIRE_GUARD;

  localparam logic [1:0] PRESET_MID  = 2'd0;
  localparam logic [1:0] PRESET_LOW  = 2'd1;
  localparam logic [1:0] PRESET_HIGH = 2'd2;

  typedef enum logic [3:0] {
    S_IDLE   = 4'd0,
    S_START  = 4'd1,
    S_AMP    = 4'd2,
    S_KICK   = 4'd3,
    S_SEQ    = 4'd4,
    S_SEARCH = 4'd5,
    S_COUNT  = 4'd6,
    S_TUNE   = 4'd7,
    S_PRESET = 4'd11,
    S_ACQ    = 4'd12,
    S_LOCK   = 4'd13,
    S_FAIL   = 4'd14
  } state_t;

  typedef enum logic [1:0] {
    P_SAR   = 2'd0,
    P_MID   = 2'd1,
    P_REACH = 2'd2,
    P_NEAR  = 2'd3
  } purpose_t;

  state_t      state;
  purpose_t    purpose;
  logic [8:0]  timer;
  logic [2:0]  tune_timer;
  logic [11:0] window_start;
  logic [1:0]  sar_bit;
  logic [2:0]  sar_result;
  logic [11:0] mid_below;
  logic [11:0] mid_above;
  logic        have_below;
  logic        have_above;
  logic        stepped;
  logic        dropping;
  logic        seq_seen;
  logic        request_event;
  logic        long_wait;
  logic        fresh;
  logic        tune_done;
  logic        tune_down;
  logic        tune_up;
  logic [1:0]  tune_moves;

  // count over the window, scaled by purpose
  logic        fine_count;
  logic [8:0]  start_time;
  logic [8:0]  end_time;
  logic        count_done;
  logic [11:0] count;
  assign fine_count = purpose == P_REACH;
  assign start_time = 9'(long_wait ? LONG_START : SHORT_START);
  assign end_time   = start_time + 9'(fine_count ? WINDOW_CYCLES : SAR_WINDOW_CYCLES);
  assign count_done = state == S_COUNT && timer == end_time;
  assign count      = fine_count ? position - window_start : 12'(SAR_SCALE) * (position - window_start);

  // SAR step
  logic        sar_pass;
  logic [2:0]  sar_keep;
  assign sar_pass = count <= TARGET;
  assign sar_keep = sar_pass ? band : sar_result;

  // nearest of the two bands around the target, the lower one on a tie
  logic [11:0] below_count;
  logic [11:0] above_count;
  logic        below_known;
  logic        above_known;
  logic [11:0] below_distance;
  logic [11:0] above_distance;
  logic        above_nearer;
  assign below_count    = (purpose == P_NEAR || (purpose == P_SAR && sar_pass)) ? count : mid_below;
  assign above_count    = (purpose == P_SAR && !sar_pass) ? count : mid_above;
  assign below_known    = have_below || purpose == P_NEAR || (purpose == P_SAR && sar_pass);
  assign above_known    = have_above || (purpose == P_SAR && !sar_pass);
  assign below_distance = (below_count >= TARGET) ? below_count - TARGET : TARGET - below_count;
  assign above_distance = (above_count >= TARGET) ? above_count - TARGET : TARGET - above_count;
  assign above_nearer   = above_known && above_distance < below_distance;

  // reach check
  logic        reach_up;
  logic        reach_ok;
  assign reach_up = preset_toward(count_mid) == PRESET_HIGH;
  assign reach_ok = reach_up ? (count >= REACH_HIGH) : (count <= REACH_LOW);

  function automatic logic [1:0] preset_toward(input logic [11:0] mid);
    return (mid <= TARGET) ? PRESET_HIGH : PRESET_LOW;
  endfunction

  // pump trim nearest to SLOPE_NOMINAL / slope
  // The codes give 0.75, 1.0, 1.5 and 1.75 times the nominal current, so the ratio is compared in
  // eighths against the midpoints 0.875, 1.25 and 1.625.
  logic [11:0] slope;
  logic [16:0] nominal_8;
  logic [1:0]  trim_pick;
  assign slope     = (count >= count_mid) ? count - count_mid : count_mid - count;
  assign nominal_8 = 17'(8 * SLOPE_NOMINAL);
  always_comb begin
    if      (nominal_8 >= 17'(slope) * 17'd13) trim_pick = 2'd3;
    else if (nominal_8 >= 17'(slope) * 17'd10) trim_pick = 2'd2;
    else if (nominal_8 >= 17'(slope) * 17'd7)  trim_pick = 2'd1;
    else                                       trim_pick = 2'd0;
  end

  // rails during acquisition
  // The pump's first long pulses carry vtune past a trip point for several cycles when the
  // lock point is near the window's end, so a rail counts only after RAIL_BLANK cycles.
  logic        rail_armed;
  logic        rail_any;
  logic        rail_at_end;
  assign rail_armed  = timer >= 9'(RAIL_BLANK);
  assign rail_any    = rail_high || rail_low;
  assign rail_at_end = (rail_high && band == 3'd7) || (rail_low && band == 3'd0);

  // voided counts
  // A loss of reference stretches a count's window, and the request that reports it arrives
  // only once the reference is back, up to about 10 cycles after the window's end. Every state
  // that holds or acts on a count, up to ACQUIRE_GUARD cycles into acquisition, and a calibration
  // failure restart the search on lor or an unacknowledged request.
  logic        spoilt;
  logic        counting;
  assign request_event = lor_request & ~lor_ack;
  assign counting      = state == S_SEARCH || state == S_COUNT || state == S_TUNE || state == S_PRESET ||
                         (state == S_ACQ && fresh) || (state == S_FAIL && !seq_fault);
  assign spoilt        = (lor || request_event) && counting && !manual_band_en;

  assign state_code = state;

  // park request from a flop, since a decode of the state may glitch on its way into clk_fb4
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) park_request <= 1'b1;
    else        park_request <= state != S_ACQ && state != S_LOCK;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_IDLE;
      purpose      <= P_SAR;
      timer        <= '0;
      tune_timer   <= '0;
      tail_en      <= 1'b1;
      tail_code    <= 3'(TAIL_START);
      band         <= 3'd4;
      preset_en    <= 1'b1;
      preset_sel   <= PRESET_MID;
      pump_on      <= 1'b0;
      trim         <= 2'd1;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      seq_fault    <= 1'b0;
      amp_alarm    <= 1'b0;
      amp_short    <= 1'b0;
      lor_ack      <= 1'b0;
      monitor_clear <= 1'b1;
      window_start <= '0;
      last_count   <= '0;
      count_mid    <= '0;
      count_end    <= '0;
      sar_bit      <= 2'd2;
      sar_result   <= 3'd0;
      mid_below    <= '0;
      mid_above    <= '0;
      have_below   <= 1'b0;
      have_above   <= 1'b0;
      stepped      <= 1'b0;
      dropping     <= 1'b0;
      seq_seen     <= 1'b0;
      long_wait    <= 1'b0;
      fresh        <= 1'b0;
      tune_done    <= 1'b0;
      tune_down    <= 1'b0;
      tune_up      <= 1'b0;
      tune_moves   <= 2'd0;
      kicks        <= 2'd0;
    end else begin
      lor_ack       <= lor_request;
      monitor_clear <= 1'b0;
      if (timer != '1) timer <= timer + 1'b1;
      if (tune_timer != '1) tune_timer <= tune_timer + 1'b1;
      if (amp_high && state != S_IDLE) amp_alarm <= 1'b1;

      if (!enable) begin
        state     <= S_IDLE;
        tail_en   <= 1'b1;
        preset_en <= 1'b1;
        preset_sel <= PRESET_MID;
        pump_on   <= 1'b0;
        locked    <= 1'b0;
      end else if (spoilt) begin
        // restart the search once the reference is back
        state      <= S_SEARCH;
        preset_en  <= 1'b1;
        preset_sel <= PRESET_MID;
        pump_on    <= 1'b0;
        cal_fail   <= 1'b0;
        fresh      <= 1'b0;
        long_wait  <= 1'b1;
        timer      <= '0;
      end else begin
        case (state)
          S_IDLE: begin
            state     <= S_START;
            timer     <= '0;
            tail_code <= 3'(TAIL_START);
            cal_fail  <= 1'b0;
            seq_fault <= 1'b0;
            amp_alarm <= 1'b0;
            amp_short <= 1'b0;
            kicks     <= 2'd0;
            long_wait <= 1'b0;
          end

          // bias settled and oscillator running
          S_START: begin
            if (timer >= 9'(START_CYCLES - 1) && cp_ready) begin
              if (manual_tail_en) begin
                state   <= S_KICK;
                tail_en <= 1'b0;
                kicks   <= kicks + 1'b1;
                timer   <= '0;
              end else begin
                state <= S_AMP;
                timer <= 9'(AMP_STEP_CYCLES - 1);
              end
            end
          end

          // amplitude calibration, one code up every AMP_STEP_CYCLES until amp_low
          S_AMP: begin
            if (timer == 9'(AMP_STEP_CYCLES - 1)) begin
              if (amp_low || tail_code == 3'd7) begin
                if (!amp_low) amp_short <= 1'b1;
                state   <= S_KICK;
                tail_en <= 1'b0;
                kicks   <= kicks + 1'b1;
                timer   <= '0;
              end else begin
                tail_code <= tail_code + 1'b1;
                timer     <= '0;
              end
            end
          end

          // tail off for KICK_CYCLES, then the directed start
          S_KICK: begin
            if (timer == 9'(KICK_CYCLES - 1)) begin
              state    <= S_SEQ;
              tail_en  <= 1'b1;
              timer    <= '0;
              seq_seen <= 1'b0;
            end
          end

          // sequence check once the kick's loss of reference has cleared
          // A request seen in the first two cycles is the tail of one that the kick dropped.
          S_SEQ: begin
            if (request_event && timer >= 9'd2) seq_seen <= 1'b1;
            if ((seq_seen && !lor && timer >= 9'(SEQ_CYCLES - 1)) ||
                timer == 9'(SEQ_TIMEOUT - 1)) begin
              if (seq_seen && !lor && i_leads) begin
                start_search();
              end else if (kicks == 2'(MAX_KICKS)) begin
                state     <= S_FAIL;
                seq_fault <= 1'b1;
              end else begin
                state   <= S_KICK;
                tail_en <= 1'b0;
                kicks   <= kicks + 1'b1;
                timer   <= '0;
              end
            end
          end

          // search again once the park request has closed the gates
          S_SEARCH: if (!dropping || timer >= 9'(PARK_WAIT - 1)) start_search();

          // settle, count over the window and act on the count as it arrives
          S_COUNT: begin
            if (timer == start_time) window_start <= position;

            // Return the preset to mid as the reach window ends, so that its settling runs while the
            // count is read.
            if (purpose == P_REACH && timer == end_time - 9'(LATENCY)) preset_sel <= PRESET_MID;

            if (count_done) begin
              last_count <= count;
              timer      <= '0;
              long_wait  <= 1'b0;
              case (purpose)
                // keep the trial bit when the band is at or below the target
                P_SAR: begin
                  sar_result <= sar_keep;
                  if (sar_pass) begin
                    mid_below  <= count;
                    have_below <= 1'b1;
                  end else begin
                    mid_above  <= count;
                    have_above <= 1'b1;
                  end
                  if (sar_bit != 2'd0) begin
                    sar_bit <= sar_bit - 1'b1;
                    band    <= sar_keep | (3'd1 << (sar_bit - 1'b1));
                  end else if (!below_known) begin
                    // band 0, which no trial counts, for the nearest-band choice
                    band    <= 3'd0;
                    purpose <= P_NEAR;
                  end else begin
                    choose_band(sar_keep);
                  end
                end

                P_NEAR: begin
                  mid_below  <= count;
                  have_below <= 1'b1;
                  choose_band(3'd0);
                end

                // mid count after a rail step or a step without a held count
                P_MID: begin
                  count_mid  <= count;
                  preset_sel <= preset_toward(count);
                  purpose    <= P_REACH;
                  long_wait  <= 1'b1;
                end

                // step one band toward the target once, else fail
                // The search holds the mid counts of both bands around the target, so a step goes
                // straight to the neighbour's reach count.
                P_REACH: begin
                  count_end <= count;
                  if (reach_ok) begin
                    trim  <= trim_pick;
                    timer <= 9'(LATENCY);
                    state <= S_PRESET;
                  end else if (!stepped && reach_up && band != 3'd7) begin
                    band    <= band + 1'b1;
                    stepped <= 1'b1;
                    step_to(have_above, mid_above);
                  end else if (!stepped && !reach_up && band != 3'd0) begin
                    band    <= band - 1'b1;
                    stepped <= 1'b1;
                    step_to(have_below, mid_below);
                  end else begin
                    preset_sel <= PRESET_MID;
                    state      <= S_FAIL;
                  end
                end
              endcase
            end
          end

          // amplitude step on the band just chosen, from the stored code
          // The tail code moves at most TUNE_CODES codes, toward the lowest code that holds amp_low,
          // with AMP_STEP_CYCLES for the detector after each step. The preset settles meanwhile.
          S_TUNE: begin
            if (tune_done && timer >= 9'(TUNE_READY)) begin
              state <= S_COUNT;
              timer <= '0;
            end else if (!tune_done && tune_timer == 3'(AMP_STEP_CYCLES - 1)) begin
              tune_timer <= '0;
              if (tune_down && !amp_low) begin
                // one code too low, so step back up and stop
                tail_code <= tail_code + 1'b1;
                finish_tune();
              end else if (amp_low && !tune_up && tail_code != 3'd0 && tune_moves != 2'(TUNE_CODES)) begin
                tail_code  <= tail_code - 1'b1;
                tune_down  <= 1'b1;
                tune_moves <= tune_moves + 1'b1;
              end else if (!amp_low && !tune_down && tail_code != 3'd7 && tune_moves != 2'(TUNE_CODES)) begin
                tail_code  <= tail_code + 1'b1;
                tune_up    <= 1'b1;
                tune_moves <= tune_moves + 1'b1;
              end else begin
                if (!amp_low) amp_short <= 1'b1;
                finish_tune();
              end
            end
          end

          // hold the preset until it has settled, then release it and enable the pump on the same edge
          S_PRESET: begin
            preset_en  <= 1'b1;
            preset_sel <= PRESET_MID;
            pump_on    <= 1'b0;
            if (timer >= 9'(PRESET_SETTLE_CYCLES - 1) && cp_ready) begin
              preset_en     <= 1'b0;
              pump_on       <= 1'b1;
              monitor_clear <= 1'b1;
              fresh         <= 1'b1;
              timer         <= '0;
              state         <= S_ACQ;
            end
          end

          S_ACQ: begin
            if (timer >= 9'(ACQUIRE_GUARD - 1)) fresh <= 1'b0;
            if (lor || request_event) begin
              // reacquire after a loss of reference from the held control voltage
              monitor_clear <= 1'b1;
              timer         <= '0;
            end else if (lock_seen) begin
              locked <= 1'b1;
              state  <= S_LOCK;
            end else if (rail_armed && rail_any && manual_band_en) begin
              pump_on   <= 1'b0;
              preset_en <= 1'b1;
              long_wait <= 1'b1;
              state     <= S_SEARCH;
            end else if (rail_armed && rail_at_end) begin
              // no band left toward the rail
              pump_on    <= 1'b0;
              preset_en  <= 1'b1;
              preset_sel <= PRESET_MID;
              timer      <= '0;
              state      <= S_FAIL;
            end else if (rail_armed && rail_any) begin
              // step the band toward the rail, then take the mid and reach counts and the trim again
              band       <= rail_high ? band + 1'b1 : band - 1'b1;
              pump_on    <= 1'b0;
              preset_en  <= 1'b1;
              preset_sel <= PRESET_MID;
              have_below <= 1'b0;
              have_above <= 1'b0;
              stepped    <= 1'b0;
              purpose    <= P_MID;
              begin_tune();
            end else if (timer == 9'(ACQUIRE_TIMEOUT - 1)) begin
              pump_on   <= 1'b0;
              preset_en <= 1'b1;
              long_wait <= 1'b1;
              state     <= S_SEARCH;
            end
          end

          S_LOCK: begin
            if (lor || request_event) begin
              locked        <= 1'b0;
              monitor_clear <= 1'b1;
              timer         <= '0;
              state         <= S_ACQ;
            end else if (miss_loss || rail_low || rail_high) begin
              // Hold the band, pump and preset until the park request has closed the gates
              locked   <= 1'b0;
              dropping <= 1'b1;
              timer    <= '0;
              state    <= S_SEARCH;
            end
          end

          // calibration failed or sequence fault, held until enable is cleared
          S_FAIL: begin
            if (!seq_fault && timer >= 9'(FAIL_GUARD - 1)) cal_fail <= 1'b1;
            preset_en  <= 1'b1;
            preset_sel <= PRESET_MID;
            pump_on    <= 1'b0;
            locked     <= 1'b0;
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

  // band search from the top bit, or straight to the manual band
  // The first count waits for the preset when the preset has just been selected.
  task automatic start_search();
    dropping   <= 1'b0;
    preset_en  <= 1'b1;
    preset_sel <= PRESET_MID;
    pump_on    <= 1'b0;
    locked     <= 1'b0;
    fresh      <= 1'b0;
    timer      <= '0;
    long_wait  <= long_wait || !preset_en || preset_sel != PRESET_MID;
    if (manual_band_en) begin
      state <= S_PRESET;
      trim  <= 2'd1;
    end else begin
      state      <= S_COUNT;
      purpose    <= P_SAR;
      band       <= 3'd4;
      sar_bit    <= 2'd2;
      sar_result <= 3'd0;
      have_below <= 1'b0;
      have_above <= 1'b0;
      stepped    <= 1'b0;
    end
  endtask

  // start the amplitude step on a new band
  task automatic begin_tune();
    state      <= S_TUNE;
    timer      <= '0;
    tune_timer <= '0;
    tune_done  <= 1'b0;
    tune_down  <= 1'b0;
    tune_up    <= 1'b0;
    tune_moves <= 2'd0;
  endtask

  // end the amplitude step, and count at once when the preset has settled
  // A code step on this edge still leaves SETTLE_CYCLES before the window opens.
  task automatic finish_tune();
    tune_done <= 1'b1;
    if (timer >= 9'(TUNE_READY)) begin
      state <= S_COUNT;
      timer <= '0;
    end
  endtask

  // reach check of the band nearest the target, below it on a tie
  task automatic choose_band(input logic [2:0] below_band);
    purpose <= P_REACH;
    if (above_nearer) begin
      band       <= below_band + 1'b1;
      count_mid  <= above_count;
      preset_sel <= preset_toward(above_count);
    end else begin
      band       <= below_band;
      count_mid  <= below_count;
      preset_sel <= preset_toward(below_count);
    end
    begin_tune();
  endtask

  // reach count of the neighbour from its held mid count, or a mid count first
  task automatic step_to(input logic held, input logic [11:0] mid);
    if (held) begin
      count_mid  <= mid;
      preset_sel <= preset_toward(mid);
      purpose    <= P_REACH;
    end else begin
      preset_sel <= PRESET_MID;
      purpose    <= P_MID;
    end
    begin_tune();
  endtask

endmodule
