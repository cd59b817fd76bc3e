// Charge pump with trim, preset and ready flag
`timescale 1s / 1fs
`include "model_params.svh"

module rnm_cp (
  input  wire       up,
  input  wire       dn,
  input  wire       cp_en,
  input  wire [1:0] trim,
  input  wire       preset_en,
  input  wire [1:0] preset_sel,
  output real       i_pump,
  output reg        preset_on,
  output real       v_preset,
  output reg        cp_ready
);

  real trim_ratio [0:3];
  real preset_level [0:2];
  real i_up, i_dn, i_offset;

  initial begin
    `RNM_TRIM_TABLE(trim_ratio)
    `RNM_PRESET_TABLE(preset_level)
    i_up = `RNM_PUMP_ICP_UP_A;
    i_dn = `RNM_PUMP_ICP_DN_A;

    // Lump the static offset into a steady current. In lock the charge of a cycle is zero, so a fb
    // edge late by the offset needs i_up*offset + (i_up - i_dn)*reset_pulse + i_offset/fref = 0.
    i_offset = -(`RNM_PUMP_STATIC_OFFSET_S * i_up + (i_up - i_dn) * `RNM_PFD_RESET_PULSE_S)
               * `RNM_REFERENCE_FREQ_HZ;
    i_pump = 0.0;
    v_preset = preset_level[0];
    preset_on = 1'b0;
    cp_ready = 1'b0;
    #(`RNM_PUMP_READY_S) cp_ready = 1'b1;
  end

  // output current
  always @(up or dn or cp_en or trim) begin
    if (cp_en)
      i_pump = trim_ratio[trim] * ((up ? i_up : 0.0) - (dn ? i_dn : 0.0) + i_offset);
    else
      i_pump = 0.0;
  end

  // preset switch
  always @(preset_en or preset_sel) begin
    preset_on = preset_en;
    v_preset = preset_level[preset_sel > 2'd2 ? 0 : preset_sel];
  end

endmodule
