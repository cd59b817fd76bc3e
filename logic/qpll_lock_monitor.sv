// Lock and window monitor

module qpll_lock_monitor #(
  parameter int LOCK_CYCLES = 32,
  parameter int MISS_SPAN   = 32,
  parameter int MISS_LIMIT  = 4,
  parameter int RAIL_CYCLES = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic in_window,
  input  logic vctrl_low,
  input  logic vctrl_high,
  output logic lock_seen,
  output logic miss_loss,
  output logic rail_low,
  output logic rail_high
);

  localparam int RUN_BITS  = $clog2(LOCK_CYCLES + 1);
  localparam int MISS_BITS = $clog2(MISS_SPAN + 1);
  localparam int RAIL_BITS = $clog2(RAIL_CYCLES + 1);

  logic [RUN_BITS-1:0]  run;
  logic [MISS_SPAN-1:0] history;
  logic [MISS_BITS-1:0] misses;
  logic [RAIL_BITS-1:0] low_run;
  logic [RAIL_BITS-1:0] high_run;
  logic                 miss;

  assign miss = ~in_window;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run      <= '0;
      history  <= '0;
      misses   <= '0;
      low_run  <= '0;
      high_run <= '0;
    end else if (clear) begin
      run      <= '0;
      history  <= '0;
      misses   <= '0;
      low_run  <= '0;
      high_run <= '0;
    end else begin
      // in-window run
      if (!in_window)               run <= '0;
      else if (run != RUN_BITS'(LOCK_CYCLES))  run <= run + 1'b1;

      // misses over the last MISS_SPAN cycles
      history <= {history[MISS_SPAN-2:0], miss};
      misses  <= misses + MISS_BITS'(miss) - MISS_BITS'(history[MISS_SPAN-1]);

      // rail runs
      if (!vctrl_low)                  low_run <= '0;
      else if (low_run != RAIL_BITS'(RAIL_CYCLES)) low_run <= low_run + 1'b1;
      if (!vctrl_high)                  high_run <= '0;
      else if (high_run != RAIL_BITS'(RAIL_CYCLES)) high_run <= high_run + 1'b1;
    end
  end

  assign lock_seen = run == RUN_BITS'(LOCK_CYCLES);
  assign miss_loss = misses >= MISS_BITS'(MISS_LIMIT);
  assign rail_low  = low_run == RAIL_BITS'(RAIL_CYCLES);
  assign rail_high = high_run == RAIL_BITS'(RAIL_CYCLES);

endmodule
