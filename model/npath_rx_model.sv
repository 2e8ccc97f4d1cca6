// Real-number model of the npath_rx receiver, advanced by one time step per clock.
module npath_rx_model (
    input  logic clk,
    input  logic reset,
    input  real  step_s,                       // model time step
    input  real  emf,                          // source EMF behind r_source
    input  real  lo0, lo90, lo180, lo270,      // switch gate voltages

    input  real  r_source,
    input  real  c_pad,                        // RFIN to ground
    input  real  c_ac,                         // RFIN to RF
    input  real  c_rf,                         // RF to ground, switches off

    input  real  sw_slope,                     // switch conductance per volt of overdrive
    input  real  sw_vt,                        // gate voltage of the conduction knee, channel at VBB
    input  real  sw_vs,                        // width of the knee
    input  real  sw_c3,                        // third-order term of the switch current

    input  real  c_cm,                         // each baseband node to ground
    input  real  c_d,                          // between the two nodes of a pair
    input  real  g_node,                       // each node's conductance to ground

    input  real  nic_gm,                       // pair transconductance
    input  real  nic_k3,                       // pair third-order term, per volt squared
    input  real  nic_rz,
    input  real  nic_cs,

    input  real  tia_rf,
    input  real  tia_cf,
    input  real  tia_d,                        // OTA gain: d + r1 / (1 + s / w1) + r2 / (1 + s / w2)
    input  real  tia_r1,
    input  real  tia_w1,
    input  real  tia_r2,
    input  real  tia_w2,
    input  real  tia_k3,                       // gain stage third-order term, per volt squared
    input  real  tia_vsat,                     // differential output swing limit

    output real  v_rfin,
    output real  v_node_i,                     // BBI_P - BBI_N
    output real  v_node_q,
    output real  v_out_i,                      // IOUTP - IOUTN
    output real  v_out_q
);

  // STATE
  // Node order follows the LO phases: BBI_P, BBQ_P, BBI_N, BBQ_N. Every voltage is the
  // deviation from the operating point.
  real v_in, v_rf;
  real v_bb [4];
  real v_cs [2];                               // NIC source capacitor, I and Q
  real x1 [2], x2 [2];                         // OTA poles, I and Q
  real v_od [2];

  real v_in_next, v_rf_next;
  real v_bb_next [4];
  real v_cs_next [2];
  real x1_next [2], x2_next [2];
  real v_od_next [2];

  function automatic real softplus(input real x);
    return (x > 30.0) ? x : $ln(1.0 + $exp(x));
  endfunction

  // g(V_G) as swept with the channel at VBB, shifted by the channel's own movement
  function automatic real conduction(input real gate, input real channel);
    return sw_slope * sw_vs * softplus((gate - channel - sw_vt) / sw_vs);
  endfunction

  // Pair input x from x (1 + gm Rz / 2) + (gm Rz k3 / 2) x^3 = v_d + v_cs
  function automatic real nic_drive(input real drive);
    real a, b, x;
    a = 1.0 + 0.5 * nic_gm * nic_rz;
    b = 0.5 * nic_gm * nic_rz * nic_k3;
    x = drive / a;
    for (int n = 0; n < 4; n++)
      x = x - (a * x + b * x * x * x - drive) / (a + 3.0 * b * x * x);
    return x;
  endfunction

  always_comb begin
    real gate [4];
    real g [4], i_cubic [4], i_sw [4];
    real g_sum, gv_sum, cubic_sum;
    real a11, a12, a22, b1, b2, det;

    gate[0] = lo0;
    gate[1] = lo90;
    gate[2] = lo180;
    gate[3] = lo270;

    // SWITCHES
    // Conductance and the cubic term are taken at the last step, the linear current at this one
    g_sum = 0.0;
    gv_sum = 0.0;
    cubic_sum = 0.0;
    for (int k = 0; k < 4; k++) begin
      real across, held;
      across = v_rf - v_bb[k];
      g[k] = conduction(gate[k], 0.5 * (v_rf + v_bb[k]));
      // The cubic term is fitted within 0.1 V. Past the voltage where it would make the
      // conductance negative it is held, so a large blocker compresses instead of diverging.
      held = across;
      if (sw_c3 < 0.0 && 3.0 * sw_c3 * across * across < -1.0)
        held = (across > 0.0 ? 1.0 : -1.0) * $sqrt(-1.0 / (3.0 * sw_c3));
      i_cubic[k] = g[k] * sw_c3 * held * held * held;
      g_sum += g[k];
      gv_sum += g[k] * v_bb[k];
      cubic_sum += i_cubic[k];
    end

    // SOURCE, C_AC AND RF NODE
    // Backward Euler, because the switch and the RF node have picosecond time constants
    a11 = (c_pad + c_ac) / step_s + 1.0 / r_source;
    a12 = -c_ac / step_s;
    a22 = (c_rf + c_ac) / step_s + g_sum;
    b1 = ((c_pad + c_ac) * v_in - c_ac * v_rf) / step_s + emf / r_source;
    b2 = ((c_rf + c_ac) * v_rf - c_ac * v_in) / step_s + gv_sum - cubic_sum;
    det = a11 * a22 - a12 * a12;
    v_in_next = (b1 * a22 - a12 * b2) / det;
    v_rf_next = (a11 * b2 - a12 * b1) / det;
    for (int k = 0; k < 4; k++)
      i_sw[k] = g[k] * (v_rf_next - v_bb[k]) + i_cubic[k];

    // BASEBAND PAIRS
    for (int p = 0; p < 2; p++) begin
      real v_d, x, i_z;
      real u, u1, u2, lin, slope, d_eff, dv_state;
      real rhs_p, rhs_n, dv_c, dv_d;

      v_d = v_bb[p] - v_bb[p + 2];

      // NIC: -2 i_z = gm (x + k3 x^3), with i_z through Rz and Cs from the P side source
      x = nic_drive(v_d + v_cs[p]);
      i_z = -0.5 * nic_gm * (x + nic_k3 * x * x * x);
      v_cs_next[p] = v_cs[p] + step_s * i_z / nic_cs;

      // TIA: input pair, OTA poles, output swing
      u = v_d + tia_k3 * v_d * v_d * v_d;
      u1 = tia_w1 * (u - x1[p]);
      u2 = tia_w2 * (u - x2[p]);
      lin = tia_d * u + tia_r1 * x1[p] + tia_r2 * x2[p];
      slope = 1.0 - ($tanh(lin / tia_vsat) ** 2);
      v_od_next[p] = tia_vsat * $tanh(lin / tia_vsat);
      dv_state = slope * (tia_r1 * u1 + tia_r2 * u2);
      d_eff = slope * tia_d * (1.0 + 3.0 * tia_k3 * v_d * v_d);
      x1_next[p] = x1[p] + (1.0 - $exp(-tia_w1 * step_s)) * (u - x1[p]);
      x2_next[p] = x2[p] + (1.0 - $exp(-tia_w2 * step_s)) * (u - x2[p]);

      // NODES
      // The common mode sees c_cm + C_F. C_F couples each node to the opposite output, whose
      // feedthrough d moves with the node difference, so the difference mode sees
      // c_cm + 2 c_d + C_F (1 + d).
      rhs_p = i_sw[p] - g_node * v_bb[p] - i_z
              - (v_bb[p] + 0.5 * v_od[p]) / tia_rf - 0.5 * tia_cf * dv_state;
      rhs_n = i_sw[p + 2] - g_node * v_bb[p + 2] + i_z
              - (v_bb[p + 2] - 0.5 * v_od[p]) / tia_rf + 0.5 * tia_cf * dv_state;
      dv_c = (rhs_p + rhs_n) / (2.0 * (c_cm + tia_cf));
      dv_d = (rhs_p - rhs_n) / (c_cm + 2.0 * c_d + tia_cf * (1.0 + d_eff));
      v_bb_next[p] = v_bb[p] + step_s * (dv_c + 0.5 * dv_d);
      v_bb_next[p + 2] = v_bb[p + 2] + step_s * (dv_c - 0.5 * dv_d);
    end
  end

  always_ff @(posedge clk) begin
    if (reset) begin
      v_in <= 0.0;
      v_rf <= 0.0;
      for (int k = 0; k < 4; k++) v_bb[k] <= 0.0;
      for (int p = 0; p < 2; p++) begin
        v_cs[p] <= 0.0;
        x1[p] <= 0.0;
        x2[p] <= 0.0;
        v_od[p] <= 0.0;
      end
    end else begin
      v_in <= v_in_next;
      v_rf <= v_rf_next;
      for (int k = 0; k < 4; k++) v_bb[k] <= v_bb_next[k];
      for (int p = 0; p < 2; p++) begin
        v_cs[p] <= v_cs_next[p];
        x1[p] <= x1_next[p];
        x2[p] <= x2_next[p];
        v_od[p] <= v_od_next[p];
      end
    end
  end

  assign v_rfin = v_in;
  assign v_node_i = v_bb[0] - v_bb[2];
  assign v_node_q = v_bb[1] - v_bb[3];
  assign v_out_i = v_od[0];
  assign v_out_q = v_od[1];

endmodule
