// unawideband behavioural model

`include "disciplines.vams"
`include "constants.vams"

module unawideband(rfin_p, rfin_n, rfout, rfgnd, vdd, vss);
  inout rfin_p, rfin_n, rfout, rfgnd, vdd, vss;
  electrical rfin_p, rfin_n, rfout, rfgnd, vdd, vss;

  // nodes of each half, index 0 for p and 1 for n
  electrical [0:1] pad, a, gate1, s, x, g3, y, r, g, m, d;

  // inner ends of the windings, past their series loss
  electrical [0:1] pri, sec, load, half;
  electrical out, ref, secondary;

  // The defaults are the parameters that the model bench takes from the
  // extracted blocks at tt and code 8. It writes a model card for every corner.

  // package, one pin's bond wire and pad
  parameter real l_bond_rfin = 1e-09 from (0:inf);
  parameter real r_bond_rfin = 4.08 from (0:inf);
  parameter real c_pad_rfin = 3.5e-14 from [0:inf);
  parameter real l_bond_rfout = 1e-09 from (0:inf);
  parameter real r_bond_rfout = 4.08 from (0:inf);
  parameter real c_pad_rfout = 3.5e-14 from [0:inf);
  parameter real l_bond_rfgnd = 1e-09 from (0:inf);
  parameter real r_bond_rfgnd = 4.08 from (0:inf);
  parameter real c_pad_rfgnd = 3.5e-14 from [0:inf);

  // input network of a half: DC block, node A and the n:1 transformer
  parameter real c_in = 7.51e-13 from (0:inf);
  parameter real c_rfin = 3.28e-15 from (-inf:inf);
  parameter real c_a = 2.55e-14 from (-inf:inf);
  parameter real g_a = 8.45e-05 from (-inf:inf);
  parameter real l_pri = 2.6e-09 from (0:inf);
  parameter real r_pri = 10.6 from [0:inf);
  parameter real l_sec = 8.49e-10 from (0:inf);
  parameter real r_sec = 3.47 from [0:inf);
  parameter real k_in = -0.7 from [-1:1];

  // first stage: M1 on node A and S, cascode M2, canceller M3 through CB
  parameter real gm1 = 0.0276 from (0:inf);
  parameter real gmb1 = 0.00336 from (-inf:inf);
  parameter real gds1 = 0.00239 from (-inf:inf);
  parameter real c_gs1 = 9.86e-14 from (-inf:inf);
  parameter real c_gd1 = 5.61e-14 from (-inf:inf);
  parameter real c_ds1 = 1.95e-14 from (-inf:inf);
  parameter real tau_m1 = 7.76e-13 from (-inf:inf);
  parameter real c_s = 6.12e-14 from (-inf:inf);
  parameter real id_m1 = 0.00276 from (0:inf);
  parameter real gm2 = 0.0276 from (0:inf);
  parameter real gds2 = 0.00134 from (-inf:inf);
  parameter real c_ds2 = 1.64e-14 from (-inf:inf);
  parameter real tau_m2 = 6.22e-13 from (-inf:inf);
  parameter real g_x = 6.44e-05 from (-inf:inf);
  parameter real c_x = 1.54e-13 from (-inf:inf);
  parameter real gm3 = 0.000765 from (-inf:inf);
  parameter real c_b = 2.04e-14 from (-inf:inf);
  parameter real c_g3 = 1.8e-14 from (-inf:inf);
  parameter real c_gd3 = 4.13e-15 from (-inf:inf);
  parameter real g_g3 = 0.000161 from (-inf:inf);

  // stage 1 load: node Y, the coupled load coils and RL to VDD
  parameter real c_y = 8.38e-14 from (-inf:inf);
  parameter real l_load = 3e-09 from (0:inf);
  parameter real r_load = 12.3 from [0:inf);
  parameter real k_load = -0.7 from [-1:1];
  parameter real r_l = 79.6 from (0:inf);
  parameter real c_r = 1.46e-14 from (-inf:inf);
  parameter real rl_mismatch = 0 from (-1:1);

  // driver: C4 into the gate of Ms, cascode Mc to node D
  parameter real c_4 = 1.36e-12 from (0:inf);
  parameter real c_yd = 4.23e-15 from (-inf:inf);
  parameter real c_g = 1.23e-13 from (-inf:inf);
  parameter real g_g = 0.0003 from (-inf:inf);
  parameter real c_gds = 4.56e-14 from (-inf:inf);
  parameter real gm_s = 0.0352 from (0:inf);
  parameter real tau_s = 5.9e-13 from (-inf:inf);
  parameter real id_ms = 0.0046 from (0:inf);
  parameter real g_m = 0.00303 from (-inf:inf);
  parameter real c_m = 3.36e-13 from (-inf:inf);
  parameter real gm_c = 0.0546 from (0:inf);
  parameter real gds_c = 0.00264 from (-inf:inf);
  parameter real c_ds_c = 2.38e-14 from (-inf:inf);
  parameter real tau_c = 7.14e-13 from (-inf:inf);
  parameter real c_d = 1.85e-13 from (-inf:inf);
  parameter real g_d = 2.17e-05 from (-inf:inf);

  // output balun, centre tap on VDD
  parameter real l_half = 2.4e-09 from (0:inf);
  parameter real r_half = 9.8 from [0:inf);
  parameter real k_halves = -0.7 from [-1:1];
  parameter real l_out = 8.16e-09 from (0:inf);
  parameter real r_out = 33.3 from [0:inf);
  parameter real k_balun = 0.7 from [-1:1];

  // A transconductance gm lags by its delay tau, gm (1 - j w tau).

  // channel noise: M1 referred to its gate, the rest as drain currents
  parameter real vn_m1 = 6.95e-10 from [0:inf);
  parameter real in_m2 = 1.86e-11 from [0:inf);
  parameter real in_m3 = 4.11e-12 from [0:inf);
  parameter real in_ms = 2.2e-11 from [0:inf);
  parameter real in_mc = 2.74e-11 from [0:inf);

  real thermal, m_in, m_load, m_halves, m_balun, r_l_side;
  genvar side;

  analog begin
    thermal = 4 * `P_K * $temperature;
    m_in = k_in * sqrt(l_pri * l_sec);
    m_load = k_load * l_load;
    m_halves = k_halves * l_half;
    m_balun = k_balun * sqrt(l_half * l_out);

    // input bond wires and pads
    V(rfin_p, pad[0]) <+ r_bond_rfin * I(rfin_p, pad[0]) + l_bond_rfin * ddt(I(rfin_p, pad[0]))
                         + white_noise(thermal * r_bond_rfin, "bond");
    V(rfin_n, pad[1]) <+ r_bond_rfin * I(rfin_n, pad[1]) + l_bond_rfin * ddt(I(rfin_n, pad[1]))
                         + white_noise(thermal * r_bond_rfin, "bond");

    for (side = 0; side < 2; side = side + 1) begin

      // DC block into node A
      I(pad[side], vss) <+ (c_pad_rfin + c_rfin) * ddt(V(pad[side], vss));
      I(pad[side], a[side]) <+ c_in * ddt(V(pad[side], a[side]));
      I(a[side], vss) <+ c_a * ddt(V(a[side], vss)) + g_a * V(a[side], vss)
                         + white_noise(thermal * max(g_a, 0), "gate");

      // input transformer, primary from A to VB1 (an AC ground, so VSS here) and
      // secondary from S to VSS
      V(a[side], pri[side]) <+ r_pri * I(a[side], pri[side]) + white_noise(thermal * r_pri, "coil");
      V(pri[side], vss) <+ l_pri * ddt(I(pri[side], vss)) + m_in * ddt(I(sec[side], vss));
      V(s[side], sec[side]) <+ r_sec * I(s[side], sec[side]) + white_noise(thermal * r_sec, "coil");
      V(sec[side], vss) <+ l_sec * ddt(I(sec[side], vss)) + m_in * ddt(I(pri[side], vss));

      // M1, compressing towards its bias current, with its noise at the gate
      V(gate1[side], a[side]) <+ white_noise(vn_m1 * vn_m1, "m1");
      I(x[side], s[side]) <+ id_m1 * tanh(gm1 * V(gate1[side], s[side]) / id_m1)
                             - gm1 * tau_m1 * ddt(V(gate1[side], s[side]))
                             - gmb1 * V(s[side], vss) + gds1 * V(x[side], s[side])
                             + c_ds1 * ddt(V(x[side], s[side]));
      I(a[side], s[side]) <+ c_gs1 * ddt(V(a[side], s[side]));
      I(a[side], x[side]) <+ c_gd1 * ddt(V(a[side], x[side]));
      I(s[side], vss) <+ c_s * ddt(V(s[side], vss));

      // M3 on node A through CB, adding its current at node X
      I(a[side], g3[side]) <+ c_b * ddt(V(a[side], g3[side]));
      I(g3[side], vss) <+ c_g3 * ddt(V(g3[side], vss)) + g_g3 * V(g3[side], vss)
                          + white_noise(thermal * max(g_g3, 0), "rb3");
      I(x[side], g3[side]) <+ c_gd3 * ddt(V(x[side], g3[side]));
      I(x[side], vss) <+ gm3 * V(g3[side], vss) + g_x * V(x[side], vss) + c_x * ddt(V(x[side], vss))
                         + white_noise(in_m3 * in_m3, "m3");

      // cascode M2 from node X to node Y
      I(y[side], x[side]) <+ -gm2 * (V(x[side], vss) - tau_m2 * ddt(V(x[side], vss)))
                             + gds2 * V(y[side], x[side]) + c_ds2 * ddt(V(y[side], x[side]))
                             + white_noise(in_m2 * in_m2, "m2");
      I(y[side], vss) <+ (c_y + c_yd) * ddt(V(y[side], vss));

      // load coil from Y to R, coupled to the other half's, and RL to VDD
      V(y[side], load[side]) <+ r_load * I(y[side], load[side]) + white_noise(thermal * r_load, "coil");
      V(load[side], r[side]) <+ l_load * ddt(I(load[side], r[side])) + m_load * ddt(I(load[1 - side], r[1 - side]));
      r_l_side = r_l * (1 + (0.5 - side) * rl_mismatch);
      I(r[side], vdd) <+ V(r[side], vdd) / r_l_side + white_noise(thermal / r_l_side, "rl");
      I(r[side], vss) <+ c_r * ddt(V(r[side], vss));

      // driver gate behind C4
      I(y[side], g[side]) <+ c_4 * ddt(V(y[side], g[side]));
      I(g[side], vss) <+ c_g * ddt(V(g[side], vss)) + g_g * V(g[side], vss)
                         + white_noise(thermal * max(g_g, 0), "rb");
      I(g[side], m[side]) <+ c_gds * ddt(V(g[side], m[side]));

      // Ms, compressing towards its bias current, and its cascode
      I(m[side], vss) <+ id_ms * tanh(gm_s * V(g[side], vss) / id_ms)
                         - gm_s * tau_s * ddt(V(g[side], vss)) + g_m * V(m[side], vss)
                         + c_m * ddt(V(m[side], vss)) + white_noise(in_ms * in_ms, "ms");
      I(d[side], m[side]) <+ -gm_c * (V(m[side], vss) - tau_c * ddt(V(m[side], vss)))
                             + gds_c * V(d[side], m[side]) + c_ds_c * ddt(V(d[side], m[side]))
                             + white_noise(in_mc * in_mc, "mc");
      I(d[side], vss) <+ c_d * ddt(V(d[side], vss)) + g_d * V(d[side], vss);

      // balun primary half from D to the centre tap
      V(d[side], half[side]) <+ r_half * I(d[side], half[side]) + white_noise(thermal * r_half, "coil");
    end

    // balun windings, the n half wound as the mirror image of the p half
    V(half[0], vdd) <+ l_half * ddt(I(half[0], vdd)) + m_halves * ddt(I(half[1], vdd))
                       + m_balun * ddt(I(secondary, ref));
    V(half[1], vdd) <+ l_half * ddt(I(half[1], vdd)) + m_halves * ddt(I(half[0], vdd))
                       - m_balun * ddt(I(secondary, ref));
    V(out, secondary) <+ r_out * I(out, secondary) + white_noise(thermal * r_out, "coil");
    V(secondary, ref) <+ l_out * ddt(I(secondary, ref))
                         + m_balun * (ddt(I(half[0], vdd)) - ddt(I(half[1], vdd)));

    // output pads and bond wires
    I(out, vss) <+ c_pad_rfout * ddt(V(out, vss));
    I(ref, vss) <+ c_pad_rfgnd * ddt(V(ref, vss));
    V(rfout, out) <+ r_bond_rfout * I(rfout, out) + l_bond_rfout * ddt(I(rfout, out))
                     + white_noise(thermal * r_bond_rfout, "bond");
    V(rfgnd, ref) <+ r_bond_rfgnd * I(rfgnd, ref) + l_bond_rfgnd * ddt(I(rfgnd, ref))
                     + white_noise(thermal * r_bond_rfgnd, "bond");
  end
endmodule
