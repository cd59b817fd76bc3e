// Divide-by-4 clock

module qpll_clkdiv4 (
  input  logic clk,
  input  logic rst_n,
  output logic clk_div
);

  logic [1:0] phase;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= 2'd0;
    else        phase <= phase + 2'd1;
  end

  // take the output straight from a flop, so it carries no glitch
  assign clk_div = phase[1];

endmodule
