// Band counter

module qpll_band_counter #(
  parameter int EDGE_BITS = 9
) (
  input  logic                 fb,
  input  logic                 fb_rst_n,
  input  logic [3:0]           fb_j,
  input  logic                 clk_ref4,
  input  logic                 ref4_rst_n,
  // fb position in eighths of a period, two clk_ref4 cycles after its sample
  output logic [EDGE_BITS+2:0] position
);

  logic [EDGE_BITS-1:0] rise_gray;
  logic [EDGE_BITS-1:0] late_gray;
  logic [EDGE_BITS-1:0] rise_gray_sync;
  logic [EDGE_BITS-1:0] late_gray_sync;
  logic [3:0]           johnson_sync;
  logic [2:0]           eighth;
  logic [EDGE_BITS-1:0] rise_count;
  logic [EDGE_BITS-1:0] late_count;
  logic [EDGE_BITS-1:0] edges;

  // count fb rising edges
  qpll_gray_counter #(.WIDTH(EDGE_BITS)) u_rise_counter (
    .clk(fb), .rst_n(fb_rst_n), .gray(rise_gray)
  );

  // copy the count on the falling edge, half a period away from its change
  always_ff @(negedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) late_gray <= '0;
    else           late_gray <= rise_gray;
  end

  // sample both counts and the Johnson state on the same clk_ref4 edge
  qpll_sync #(.WIDTH(2*EDGE_BITS)) u_sync_fb_count (
    .clk(clk_ref4), .rst_n(ref4_rst_n),
    .d({rise_gray, late_gray}), .q({rise_gray_sync, late_gray_sync})
  );

  qpll_sync #(.WIDTH(4)) u_sync_fb_j (
    .clk(clk_ref4), .rst_n(ref4_rst_n), .d(fb_j), .q(johnson_sync)
  );

  // decode the Johnson state into eighths after the fb rising edge
  // fb is j3, which rises as the state enters 1111 (j0 j1 j2 j3).
  always @* begin
    case ({johnson_sync[0], johnson_sync[1], johnson_sync[2], johnson_sync[3]})
      4'b1111: eighth = 3'd0;
      4'b0111: eighth = 3'd1;
      4'b0011: eighth = 3'd2;
      4'b0001: eighth = 3'd3;
      4'b0000: eighth = 3'd4;
      4'b1000: eighth = 3'd5;
      4'b1100: eighth = 3'd6;
      4'b1110: eighth = 3'd7;
      default: eighth = 3'd4;
    endcase
  end

  function automatic logic [EDGE_BITS-1:0] gray_to_binary(input logic [EDGE_BITS-1:0] gray);
    logic [EDGE_BITS-1:0] binary;
    binary[EDGE_BITS-1] = gray[EDGE_BITS-1];
    for (int i = EDGE_BITS - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign rise_count = gray_to_binary(rise_gray_sync);
  assign late_count = gray_to_binary(late_gray_sync);

  // pick the count that was stable at the sample
  // Near the rising edge (eighths 6, 7, 0, 1) the rising count may be caught mid-change,
  // so the falling-edge copy is used there, plus one once the rising edge has passed.
  always_comb begin
    case (eighth)
      3'd6, 3'd7: edges = late_count;
      3'd0, 3'd1: edges = late_count + 1'b1;
      default:    edges = rise_count;
    endcase
  end

  assign position = {edges, eighth};

endmodule
