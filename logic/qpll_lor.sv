// Loss-of-reference detector, holdover and park latch

module qpll_lor (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic clk_fb4,
  input  logic fb4_rst_n,
  // low from reset and from every kick, released on clk_fb4
  input  logic force_n,
  // from the clk_ref4 domain
  input  logic locked,
  input  logic park_request,
  input  logic lor_ack,
  output logic lor,
  output logic lor_request,
  output logic hold,
  output logic park
);

  logic [2:0] ref_gray;
  logic [2:0] ref_gray_sync;
  logic [2:0] ref_now;
  logic [2:0] ref_last;
  logic [2:0] advance;
  logic       moving;
  logic       good_once;
  logic       pending;
  logic       locked_sync;
  logic       park_request_sync;
  logic       ack_sync;
  logic       lor_next;
  logic       pending_next;
  logic       request_next;
  logic       raise;
  logic       seen_unlocked;

  // count reference edges
  qpll_gray_counter #(.WIDTH(3)) u_ref_counter (
    .clk(ref_clk), .rst_n(ref_rst_n), .gray(ref_gray)
  );

  qpll_sync #(.WIDTH(3)) u_sync_ref_count (
    .clk(clk_fb4), .rst_n(fb4_rst_n), .d(ref_gray), .q(ref_gray_sync)
  );

  qpll_sync u_sync_locked (
    .clk(clk_fb4), .rst_n(fb4_rst_n), .d(locked), .q(locked_sync)
  );

  qpll_sync #(.RESET_VALUE(1'b1)) u_sync_park_request (
    .clk(clk_fb4), .rst_n(fb4_rst_n), .d(park_request), .q(park_request_sync)
  );

  qpll_sync u_sync_lor_ack (
    .clk(clk_fb4), .rst_n(fb4_rst_n), .d(lor_ack), .q(ack_sync)
  );

  // advance of the reference count between samples
  assign ref_now = {ref_gray_sync[2], ref_gray_sync[2] ^ ref_gray_sync[1],
                    ref_gray_sync[2] ^ ref_gray_sync[1] ^ ref_gray_sync[0]};
  assign advance = ref_now - ref_last;

  // Locked, the reference moves 3 to 5 counts a sample, so 2 or fewer is a loss.
  assign moving = advance > 3'd2;

  always_ff @(posedge clk_fb4 or negedge fb4_rst_n) begin
    if (!fb4_rst_n) ref_last <= 3'd0;
    else            ref_last <= ref_now;
  end

  // flag a loss at once, clear after two moving samples
  always_comb begin
    lor_next = lor;
    if (!moving)        lor_next = 1'b1;
    else if (good_once) lor_next = 1'b0;
  end

  always_ff @(posedge clk_fb4 or negedge force_n) begin
    if (!force_n) begin
      lor       <= 1'b1;
      good_once <= 1'b0;
    end else begin
      lor       <= lor_next;
      good_once <= moving & lor;
    end
  end

  // request the sequencer once a loss has ended, and hold it until acknowledged
  // The request is a four-phase handshake, so a loss that came and went while
  // clk_ref4 was stopped still reaches the sequencer.
  assign raise = pending & ~lor & ~lor_request & ~ack_sync;

  always_comb begin
    pending_next = pending;
    if (lor)        pending_next = 1'b1;
    else if (raise) pending_next = 1'b0;

    request_next = lor_request;
    if (raise)         request_next = 1'b1;
    else if (ack_sync) request_next = 1'b0;
  end

  // A kick drops a request in flight, so that the sequencer sees exactly one
  // request after each kick, once the oscillator runs again.
  always_ff @(posedge clk_fb4 or negedge force_n) begin
    if (!force_n) begin
      pending     <= 1'b1;
      lor_request <= 1'b0;
      hold        <= 1'b1;
    end else begin
      pending     <= pending_next;
      lor_request <= request_next;
      hold        <= lor_next | pending_next | request_next;
    end
  end

  // park latch
  // Once set, it opens only after locked has been seen low and then high again.
  always_ff @(posedge clk_fb4 or negedge force_n) begin
    if (!force_n) begin
      park          <= 1'b1;
      seen_unlocked <= 1'b0;
    end else if (lor || park_request_sync) begin
      park          <= 1'b1;
      seen_unlocked <= 1'b0;
    end else if (park) begin
      if (!locked_sync)       seen_unlocked <= 1'b1;
      else if (seen_unlocked) park          <= 1'b0;
    end
  end

endmodule
