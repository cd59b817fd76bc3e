// Register block

module qpll_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        write,

  output logic        enable,
  output logic        manual_band_en,
  output logic        manual_tail_en,
  output logic        manual_trim_en,
  output logic [2:0]  manual_band,
  output logic [2:0]  manual_tail,
  output logic [1:0]  manual_trim,

  input  logic        locked,
  input  logic        lor,
  input  logic        cal_fail,
  input  logic        seq_fault,
  input  logic        amp_alarm,
  input  logic        amp_short,
  input  logic [2:0]  band,
  input  logic [2:0]  tail_code,
  input  logic [1:0]  trim,
  input  logic [11:0] last_count,
  input  logic [11:0] count_mid,
  input  logic [11:0] count_end,
  input  logic [3:0]  state_code,
  input  logic [1:0]  kicks,
  output logic [7:0]  rdata
);

  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_MANUAL    = 4'h1;
  localparam logic [3:0] ADDR_TRIM      = 4'h2;
  localparam logic [3:0] ADDR_STATUS    = 4'h3;
  localparam logic [3:0] ADDR_CODES     = 4'h4;
  localparam logic [3:0] ADDR_COUNT_LO  = 4'h5;
  localparam logic [3:0] ADDR_COUNT_HI  = 4'h6;
  localparam logic [3:0] ADDR_MID_LO    = 4'h7;
  localparam logic [3:0] ADDR_MID_HI    = 4'h8;
  localparam logic [3:0] ADDR_END_LO    = 4'h9;
  localparam logic [3:0] ADDR_END_HI    = 4'hA;
  localparam logic [3:0] ADDR_SEQUENCER = 4'hB;

  // writable registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b1;
      manual_band_en <= 1'b0;
      manual_tail_en <= 1'b0;
      manual_trim_en <= 1'b0;
      manual_band    <= 3'd4;
      manual_tail    <= 3'd0;
      manual_trim    <= 2'd1;
    end else if (write) begin
      case (addr)
        ADDR_CONTROL: begin
          enable         <= wdata[0];
          manual_band_en <= wdata[1];
          manual_tail_en <= wdata[2];
          manual_trim_en <= wdata[3];
        end
        ADDR_MANUAL: begin
          manual_band <= wdata[2:0];
          manual_tail <= wdata[6:4];
        end
        ADDR_TRIM: manual_trim <= wdata[1:0];
        default: ;
      endcase
    end
  end

  // read mux
  // always @* keeps Icarus from warning about the part selects below.
  always @* begin
    case (addr)
      ADDR_CONTROL:   rdata = {4'b0, manual_trim_en, manual_tail_en, manual_band_en, enable};
      ADDR_MANUAL:    rdata = {1'b0, manual_tail, 1'b0, manual_band};
      ADDR_TRIM:      rdata = {6'b0, manual_trim};
      ADDR_STATUS:    rdata = {2'b0, amp_short, amp_alarm, seq_fault, cal_fail, lor, locked};
      ADDR_CODES:     rdata = {trim, tail_code, band};
      ADDR_COUNT_LO:  rdata = last_count[7:0];
      ADDR_COUNT_HI:  rdata = {4'b0, last_count[11:8]};
      ADDR_MID_LO:    rdata = count_mid[7:0];
      ADDR_MID_HI:    rdata = {4'b0, count_mid[11:8]};
      ADDR_END_LO:    rdata = count_end[7:0];
      ADDR_END_HI:    rdata = {4'b0, count_end[11:8]};
      ADDR_SEQUENCER: rdata = {kicks, 2'b0, state_code};
      default:        rdata = 8'h00;
    endcase
  end

endmodule
