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
  localparam int          LATENCY      = 3;

  // The park request takes two clk_fb4 flops and the park latch to close the gates, about 40 ns
  localparam int          PARK_WAIT    = 4;
  localparam int          START_SAMPLE = SETTLE_CYCLES + LATENCY - 1;
  localparam int          SAR_END      = START_SAMPLE + SAR_WINDOW_CYCLES;

  // A count after a preset step waits for the preset buffer, which settles vtune to 2 mV in up to
  // 76 ns; a band step alone settles within the short wait.
  localparam int          PRESET_START = PRESET_SETTLE_CYCLES + LATENCY - 1;
  localparam int          PRESET_MID_END = PRESET_START + SAR_WINDOW_CYCLES;
  localparam int          END_SAMPLE   = PRESET_START + WINDOW_CYCLES;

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
    S_DECIDE = 4'd7,
    S_MID    = 4'd8,
    S_REACH  = 4'd9,
    S_TRIM   = 4'd10,
    S_PRESET = 4'd11,
    S_ACQ    = 4'd12,
    S_LOCK   = 4'd13,
    S_FAIL   = 4'd14,
    S_NEAR   = 4'd15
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
  logic [11:0] window_start;
  logic [11:0] count;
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
  logic        searching;

  // SAR step
  logic        sar_pass;
  logic [2:0]  sar_keep;
  assign sar_pass = count <= TARGET;
  assign sar_keep = sar_pass ? band : sar_result;

  // nearest of the two bands around the target, the lower one on a tie
  logic [11:0] below_distance;
  logic [11:0] above_distance;
  logic        above_nearer;
  assign below_distance = (mid_below >= TARGET) ? mid_below - TARGET : TARGET - mid_below;
  assign above_distance = (mid_above >= TARGET) ? mid_above - TARGET : TARGET - mid_above;
  assign above_nearer   = have_above && above_distance < below_distance;

  // count window and scale by purpose
  logic        fine_count;
  logic        preset_moved;
  logic [11:0] window_count;
  assign fine_count   = purpose == P_REACH;
  assign preset_moved = purpose == P_REACH || purpose == P_MID;
  assign window_count = fine_count ? position - window_start : 12'(SAR_SCALE) * (position - window_start);

  // reach check
  logic        reach_up;
  logic        reach_ok;
  assign reach_up = preset_sel == PRESET_HIGH;
  assign reach_ok = reach_up ? (count >= REACH_HIGH) : (count <= REACH_LOW);

  // pump trim nearest to SLOPE_NOMINAL / slope
  // The codes give 0.75, 1.0, 1.5 and 1.75 times the nominal current, so the ratio is compared in
  // eighths against the midpoints 0.875, 1.25 and 1.625.
  logic [11:0] slope;
  logic [16:0] nominal_8;
  logic [1:0]  trim_pick;
  assign slope     = (count_end >= count_mid) ? count_end - count_mid : count_mid - count_end;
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
  assign rail_armed = timer >= 9'(RAIL_BLANK);

  // loss-of-reference requests
  assign request_event = lor_request & ~lor_ack;

  assign searching = state == S_SEARCH || state == S_COUNT || state == S_DECIDE || state == S_NEAR ||
                     state == S_MID || state == S_REACH || state == S_TRIM;

  assign park_request = state != S_ACQ && state != S_LOCK;
  assign state_code   = state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_IDLE;
      purpose      <= P_SAR;
      timer        <= '0;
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
      count        <= '0;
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
      kicks        <= 2'd0;
    end else begin
      lor_ack       <= lor_request;
      monitor_clear <= 1'b0;
      if (timer != '1) timer <= timer + 1'b1;
      if (amp_high && state != S_IDLE) amp_alarm <= 1'b1;

      if (!enable) begin
        state     <= S_IDLE;
        tail_en   <= 1'b1;
        preset_en <= 1'b1;
        preset_sel <= PRESET_MID;
        pump_on   <= 1'b0;
        locked    <= 1'b0;
      end else if (request_event && searching) begin
        // restart a search whose counts a loss of reference has spoilt
        state      <= S_SEARCH;
        preset_sel <= PRESET_MID;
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
                state <= S_SEARCH;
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

          // band search from the top bit, or straight to the manual band
          S_SEARCH: if (!dropping || timer >= 9'(PARK_WAIT - 1)) begin
            dropping   <= 1'b0;
            preset_en  <= 1'b1;
            preset_sel <= PRESET_MID;
            pump_on    <= 1'b0;
            locked     <= 1'b0;
            timer      <= '0;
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
          end

          // settle, then count over the window
          S_COUNT: begin
            if (timer == 9'(preset_moved ? PRESET_START : START_SAMPLE)) window_start <= position;
            if (timer == 9'(fine_count ? END_SAMPLE : preset_moved ? PRESET_MID_END : SAR_END)) begin
              count      <= window_count;
              last_count <= window_count;
              state      <= S_DECIDE;
            end
          end

          S_DECIDE: begin
            timer <= '0;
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
                  state   <= S_COUNT;
                end else begin
                  band  <= sar_keep;
                  state <= S_NEAR;
                end
              end

              P_MID: begin
                count_mid <= count;
                state     <= S_REACH;
              end

              // band 0, which no trial counts, for the nearest-band choice
              P_NEAR: begin
                mid_below  <= count;
                have_below <= 1'b1;
                state      <= S_NEAR;
              end

              // step one band toward the target once, else fail
              P_REACH: begin
                count_end <= count;
                if (reach_ok) begin
                  state <= S_TRIM;
                end else if (!stepped && reach_up && band != 3'd7) begin
                  band    <= band + 1'b1;
                  stepped <= 1'b1;
                  if (have_above) begin
                    count_mid <= mid_above;
                    state     <= S_REACH;
                  end else begin
                    state <= S_MID;
                  end
                end else if (!stepped && !reach_up && band != 3'd0) begin
                  band    <= band - 1'b1;
                  stepped <= 1'b1;
                  state   <= S_MID;
                end else begin
                  cal_fail <= 1'b1;
                  state    <= S_FAIL;
                end
              end

              default: state <= S_FAIL;
            endcase
          end

          // take the band whose mid count is nearest the target
          // The trial one band above the SAR's result always failed, so its count is at hand and
          // the reach check always runs down from that band. Band 0 is never a trial, so it is
          // counted here when every trial failed.
          S_NEAR: begin
            timer <= '0;
            if (!have_below) begin
              purpose <= P_NEAR;
              state   <= S_COUNT;
            end else if (above_nearer) begin
              band      <= band + 1'b1;
              count_mid <= mid_above;
              state     <= S_REACH;
            end else begin
              count_mid <= mid_below;
              state     <= S_REACH;
            end
          end

          S_MID: begin
            preset_sel <= PRESET_MID;
            purpose    <= P_MID;
            timer      <= '0;
            state      <= S_COUNT;
          end

          // preset at the window end toward the target
          S_REACH: begin
            preset_sel <= (count_mid <= TARGET) ? PRESET_HIGH : PRESET_LOW;
            purpose    <= P_REACH;
            timer      <= '0;
            state      <= S_COUNT;
          end

          S_TRIM: begin
            trim       <= trim_pick;
            preset_sel <= PRESET_MID;
            timer      <= '0;
            state      <= S_PRESET;
          end

          // release the preset and enable the pump on the same edge
          S_PRESET: begin
            preset_en  <= 1'b1;
            preset_sel <= PRESET_MID;
            pump_on    <= 1'b0;
            if (timer >= 9'(SETTLE_CYCLES - 1) && cp_ready) begin
              preset_en     <= 1'b0;
              pump_on       <= 1'b1;
              monitor_clear <= 1'b1;
              timer         <= '0;
              state         <= S_ACQ;
            end
          end

          S_ACQ: begin
            if (lor || request_event) begin
              // reacquire after a loss of reference from the held control voltage
              monitor_clear <= 1'b1;
              timer         <= '0;
            end else if (lock_seen) begin
              locked <= 1'b1;
              state  <= S_LOCK;
            end else if (rail_armed && ((rail_high && band != 3'd7 && !manual_band_en) ||
                                        (rail_low && band != 3'd0 && !manual_band_en))) begin
              // a rail during acquisition steps the band toward it
              band      <= rail_high ? band + 1'b1 : band - 1'b1;
              pump_on   <= 1'b0;
              preset_en <= 1'b1;
              timer     <= '0;
              state     <= S_PRESET;
            end else if ((rail_armed && (rail_high || rail_low)) || timer == 9'(ACQUIRE_TIMEOUT - 1)) begin
              pump_on   <= 1'b0;
              preset_en <= 1'b1;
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

endmodule
