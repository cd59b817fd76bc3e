// Loop filter with the varactor load on vtune
`timescale 1s / 1fs
`include "model_params.svh"

// Nodes: 0 the R1 C1 zero, 1 vcp on C2, 2 vtune on C3, wire and c_high, 3 the gate feeds' series
// capacitor behind r_series. Between updates the pump current and the preset are constant, so the
// node voltages follow C dx/dt = -G x + u exactly. With D = C^(-1/2) the matrix D G D is symmetric,
// and its eigenvectors give modes z that decay on their own:
//   dz/dt = -lambda z + beta,  x = D Q z,  beta = Q' D u.
// The varactor load is linearised again whenever vtune has moved by relinearise_v.
// The varactors' channels sit on vtune and their gates on fixed biases behind the 20 kOhm feeds, so
// at high frequency part of a vtune step appears on the gates and the varactors see only the
// c_high share of it until the feeds recharge. Their own control voltage, v_var, is the capacitance-weighted
// mean of vtune and the series node, and the oscillator follows v_var.
module rnm_lpf (
  input  real i_pump,
  input  wire preset_on,
  input  real v_preset,
  output real vtune,
  output real v_var,
  output real v_var_slope,
  output real v_var_curve,
  output real vtune_time,
  output real vcp,
  output reg  update
);

  localparam int NODES = 4;
  localparam int LOAD_POINTS = `RNM_LOAD_POINTS;

  real step_min, step_max, hold_error_vs, relinearise_v;
  real load_v [0:LOAD_POINTS-1];
  real load_high [0:LOAD_POINTS-1];
  real load_series [0:LOAD_POINTS-1];
  real load_r [0:LOAD_POINTS-1];

  real cap [0:NODES-1];
  real scale [0:NODES-1];
  real sym [0:NODES-1][0:NODES-1];
  real modes [0:NODES-1][0:NODES-1];
  real lambda [0:NODES-1];
  real z [0:NODES-1];
  real x [0:NODES-1];
  real input_gain [0:NODES-1];
  real u_drive, t_last, v_linear;

  // modes, rates, input weights and output rows as scalars for the update path
  real z0, z1, z2, z3, l0, l1, l2, l3, w0, w1, w2, w3, m0, m1, m2, m3, p0, p1, p2, p3;
  real e0, e1, e2, e3, share;
  reg  preset_linear;
  reg  running = 1'b0;
  real v_start;
  integer serial;
  integer fired;

  function real interpolate(input real v, input integer column);
    integer k;
    real w, left, right;
    begin
      k = 0;
      while (k < LOAD_POINTS - 2 && v > load_v[k + 1]) k = k + 1;
      if (LOAD_POINTS == 1) begin
        interpolate = column == 0 ? load_high[0] : column == 1 ? load_series[0] : load_r[0];
      end else begin
        w = (v - load_v[k]) / (load_v[k + 1] - load_v[k]);
        if (w < 0.0) w = 0.0;
        if (w > 1.0) w = 1.0;
        left = column == 0 ? load_high[k] : column == 1 ? load_series[k] : load_r[k];
        right = column == 0 ? load_high[k + 1] : column == 1 ? load_series[k + 1] : load_r[k + 1];
        interpolate = left + w * (right - left);
      end
    end
  endfunction

  // node voltages from the modes
  task to_nodes;
    integer i, k;
    begin
      z[0] = z0; z[1] = z1; z[2] = z2; z[3] = z3;
      for (i = 0; i < NODES; i = i + 1) begin
        x[i] = 0.0;
        for (k = 0; k < NODES; k = k + 1) x[i] = x[i] + scale[i] * modes[i][k] * z[k];
      end
    end
  endtask

  // Jacobi rotations until the off-diagonal terms vanish, bounded by a sweep count
  task diagonalise;
    integer p, q, i, sweep;
    real off, theta, t, c, s, app, aqq, apq, aip, aiq, vip, viq;
    begin
      for (p = 0; p < NODES; p = p + 1)
        for (q = 0; q < NODES; q = q + 1) modes[p][q] = (p == q) ? 1.0 : 0.0;
      for (sweep = 0; sweep < 50; sweep = sweep + 1) begin
        off = 0.0;
        for (p = 0; p < NODES; p = p + 1)
          for (q = p + 1; q < NODES; q = q + 1) off = off + sym[p][q] * sym[p][q];
        if (off < 1e-30 * (sym[0][0] * sym[0][0] + sym[1][1] * sym[1][1] + sym[2][2] * sym[2][2]
                           + sym[3][3] * sym[3][3]))
          sweep = 50;
        else begin
          for (p = 0; p < NODES; p = p + 1) begin
            for (q = p + 1; q < NODES; q = q + 1) begin
              apq = sym[p][q];
              if (apq != 0.0) begin
                app = sym[p][p];
                aqq = sym[q][q];
                theta = (aqq - app) / (2.0 * apq);
                t = (theta >= 0.0 ? 1.0 : -1.0) / ((theta >= 0.0 ? theta : -theta) + $sqrt(theta * theta + 1.0));
                c = 1.0 / $sqrt(t * t + 1.0);
                s = t * c;
                for (i = 0; i < NODES; i = i + 1) begin
                  if (i != p && i != q) begin
                    aip = sym[i][p];
                    aiq = sym[i][q];
                    sym[i][p] = c * aip - s * aiq;
                    sym[p][i] = sym[i][p];
                    sym[i][q] = s * aip + c * aiq;
                    sym[q][i] = sym[i][q];
                  end
                end
                sym[p][p] = app - t * apq;
                sym[q][q] = aqq + t * apq;
                sym[p][q] = 0.0;
                sym[q][p] = 0.0;
                for (i = 0; i < NODES; i = i + 1) begin
                  vip = modes[i][p];
                  viq = modes[i][q];
                  modes[i][p] = c * vip - s * viq;
                  modes[i][q] = s * vip + c * viq;
                end
              end
            end
          end
        end
      end
      for (p = 0; p < NODES; p = p + 1) lambda[p] = sym[p][p] > 0.0 ? sym[p][p] : 0.0;
    end
  endtask

  // Build the network at the present vtune and preset, keeping the node voltages
  task linearise;
    integer i, k;
    real g1, g3, gs, gp, c_high, c_series, r_series;
    real g [0:NODES-1][0:NODES-1];
    begin
      to_nodes();
      c_high = interpolate(x[2], 0);
      c_series = interpolate(x[2], 1);
      r_series = interpolate(x[2], 2);
      cap[0] = `RNM_FILTER_C1;
      cap[1] = `RNM_FILTER_C2 + `RNM_FILTER_CW_VCP_F;
      cap[2] = `RNM_FILTER_C3 + `RNM_FILTER_CW_VTUNE_F + c_high;
      cap[3] = c_series;
      g1 = 1.0 / `RNM_FILTER_R1;
      g3 = 1.0 / `RNM_FILTER_R3;
      gs = 1.0 / r_series;
      gp = preset_on ? 1.0 / `RNM_PUMP_PRESET_OHM : 0.0;
      for (i = 0; i < NODES; i = i + 1)
        for (k = 0; k < NODES; k = k + 1) g[i][k] = 0.0;
      g[0][0] = g1;        g[0][1] = -g1;
      g[1][0] = -g1;       g[1][1] = g1 + g3 + gp;   g[1][2] = -g3;
      g[2][1] = -g3;       g[2][2] = g3 + gs;        g[2][3] = -gs;
      g[3][2] = -gs;       g[3][3] = gs;
      for (i = 0; i < NODES; i = i + 1) scale[i] = 1.0 / $sqrt(cap[i]);
      for (i = 0; i < NODES; i = i + 1)
        for (k = 0; k < NODES; k = k + 1) sym[i][k] = scale[i] * g[i][k] * scale[k];
      diagonalise();

      // modes of the present node voltages, z = Q' D^-1 x
      for (k = 0; k < NODES; k = k + 1) begin
        z[k] = 0.0;
        for (i = 0; i < NODES; i = i + 1) z[k] = z[k] + modes[i][k] * x[i] / scale[i];
        input_gain[k] = modes[1][k] * scale[1];
      end
      v_linear = x[2];
      preset_linear = preset_on;
      z0 = z[0]; z1 = z[1]; z2 = z[2]; z3 = z[3];
      l0 = lambda[0]; l1 = lambda[1]; l2 = lambda[2]; l3 = lambda[3];
      w0 = input_gain[0]; w1 = input_gain[1]; w2 = input_gain[2]; w3 = input_gain[3];
      m0 = scale[2] * modes[2][0]; m1 = scale[2] * modes[2][1];
      m2 = scale[2] * modes[2][2]; m3 = scale[2] * modes[2][3];
      share = c_high / (c_high + c_series);
      e0 = share * m0 + (1.0 - share) * scale[3] * modes[3][0];
      e1 = share * m1 + (1.0 - share) * scale[3] * modes[3][1];
      e2 = share * m2 + (1.0 - share) * scale[3] * modes[3][2];
      e3 = share * m3 + (1.0 - share) * scale[3] * modes[3][3];
      p0 = scale[1] * modes[1][0]; p1 = scale[1] * modes[1][1];
      p2 = scale[1] * modes[1][2]; p3 = scale[1] * modes[1][3];
    end
  endtask

  // One mode over dt with a steady drive
  function real evolve(input real mode, input real rate, input real drive, input real dt);
    real decay;
    begin
      if (rate * dt > 40.0)
        evolve = drive / rate;
      else if (rate * dt > 1e-9) begin
        decay = $exp(-rate * dt);
        evolve = mode * decay + drive * (1.0 - decay) / rate;
      end else
        evolve = mode + drive * dt * (1.0 - 0.5 * rate * dt);
    end
  endfunction

  // Advance the modes to now with the drive held since the last update
  task advance;
    real dt;
    begin
      dt = $realtime - t_last;
      if (dt > 0.0) begin
        z0 = evolve(z0, l0, w0 * u_drive, dt);
        z1 = evolve(z1, l1, w1 * u_drive, dt);
        z2 = evolve(z2, l2, w2 * u_drive, dt);
        z3 = evolve(z3, l3, w3 * u_drive, dt);
      end
      t_last = $realtime;
    end
  endtask

  // Publish vtune, and v_var with its first two derivatives, and set the next update
  task step;
    real r0, r1, r2, r3, third, dt, i_drive, vcp_slope, room;
    begin
      advance();
      if (preset_on !== preset_linear || vtune - v_linear > relinearise_v || v_linear - vtune > relinearise_v)
        linearise();
      vcp = p0 * z0 + p1 * z1 + p2 * z2 + p3 * z3;

      // The pump's sources run out of headroom at the supply rails, so its current stops there
      i_drive = i_pump;
      if ((i_drive > 0.0 && vcp >= `RNM_PUMP_VCP_MAX_V) || (i_drive < 0.0 && vcp <= `RNM_PUMP_VCP_MIN_V))
        i_drive = 0.0;
      u_drive = i_drive + (preset_on ? v_preset / `RNM_PUMP_PRESET_OHM : 0.0);
      r0 = e0 * (w0 * u_drive - l0 * z0);
      r1 = e1 * (w1 * u_drive - l1 * z1);
      r2 = e2 * (w2 * u_drive - l2 * z2);
      r3 = e3 * (w3 * u_drive - l3 * z3);
      vtune = m0 * z0 + m1 * z1 + m2 * z2 + m3 * z3;
      v_var = e0 * z0 + e1 * z1 + e2 * z2 + e3 * z3;
      v_var_slope = r0 + r1 + r2 + r3;
      v_var_curve = -(l0 * r0 + l1 * r1 + l2 * r2 + l3 * r3);
      vtune_time = $realtime;
      third = l0 * l0 * r0 + l1 * l1 * r1 + l2 * l2 * r2 + l3 * l3 * r3;
      vcp_slope = (p0 * (w0 * u_drive - l0 * z0) + p1 * (w1 * u_drive - l1 * z1) + p2 * (w2 * u_drive - l2 * z2)
                   + p3 * (w3 * u_drive - l3 * z3));

      // The oscillator holds v_var as a quadratic until the next update, so the update interval keeps
      // the integral of the cubic term within hold_error_vs. It also stops short of a rail that the
      // pump drives toward.
      if (third < 0.0) third = -third;
      dt = step_max;
      if (third * dt * dt * dt * dt > 24.0 * hold_error_vs) dt = $pow(24.0 * hold_error_vs / third, 0.25);
      room = vcp_slope > 0.0 ? (`RNM_PUMP_VCP_MAX_V - vcp) / vcp_slope
           : vcp_slope < 0.0 ? (`RNM_PUMP_VCP_MIN_V - vcp) / vcp_slope : step_max;
      if (i_drive != 0.0 && room < dt) dt = room;
      if (dt < step_min) dt = step_min;
      serial = serial + 1;
      fired <= #(dt) serial;
      update = ~update;
    end
  endtask

  initial begin
    `RNM_LOAD_TABLE(load_v, load_high, load_series, load_r)
    step_min = 10e-12;
    step_max = 2e-9;
    // 5e-15 V s is 1e-5 of a cycle at 2 GHz/V
    hold_error_vs = 5e-15;
    relinearise_v = 5e-3;
    u_drive = 0.0;
    serial = 0;
    fired = 0;
    update = 1'b0;
    v_var_slope = 0.0;
    v_var_curve = 0.0;
    vtune_time = 0.0;
    vcp = 0.0;

    // A supply ramp leaves the filter discharged unless the bench starts it elsewhere
    if (!$value$plusargs("rnm_start_vtune=%f", v_start)) v_start = 0.0;
    start(v_start);
    running = 1'b1;
  end

  // Start every node at one voltage, as the bench asks
  task start(input real volts);
    integer k;
    begin
      for (k = 0; k < NODES; k = k + 1) begin
        scale[k] = 1.0;
        modes[k][0] = 0.0; modes[k][1] = 0.0; modes[k][2] = 0.0; modes[k][3] = 0.0;
        modes[k][k] = 1.0;
        z[k] = volts;
      end
      z0 = volts; z1 = volts; z2 = volts; z3 = volts;
      linearise();
      vtune = volts;
      v_var = volts;
      t_last = $realtime;
      step();
    end
  endtask

  always @(i_pump or preset_on or v_preset) if (running) step();
  always @(fired) if (running && fired == serial) step();

endmodule
