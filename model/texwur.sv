// texwur front end, real-number model: bank and LNA at X, mixer, four buffers, LO.
module texwur (
  input  logic load,                     // step strobes, in this order
  input  logic front,
  input  logic back,
  input  logic out,
  input  int   count,                    // time step index, t = count*dt
  input  int   steps,                    // time steps per LO period
  input  real  dt,
  input  real  r_source, c_in, c_x, r_bank, c_bb, r_lna,
  input  real  gm_cg, g2_cg, g3_cg, r_cg, c_cg,
  input  real  gm_cs, g2_cs, g3_cs, r_cs, c_cs,
  input  real  c_couple, c_sw, r_mixer, c_mx,
  input  real  r_buffer, r_branch, c_branch, k_buffer, k2_buffer, k3_buffer, i_buffer, r_b, c_b, r_top, c_load,
  input  real  v_source,
  output real  v_rf,
  output real  i_rf,
  output real  bb_ip, bb_in, bb_qp, bb_qn
);

  logic [3:0] phase;
  real v_x, g_bank, j_bank;
  real v_lna_p, v_lna_n, g_p, j_p, g_n, j_n;
  real i_i_p, i_i_n, i_q_p, i_q_n;

  texwur_lo lo (.count, .steps, .phase);

  texwur_bank bank (.load, .back, .phase, .dt, .r_bank, .c_bb, .v_x, .g_x(g_bank), .j_x(j_bank));

  texwur_lna lna (
    .front, .dt, .r_source, .c_in, .c_x, .r_lna,
    .gm_cg, .g2_cg, .g3_cg, .r_cg, .c_cg,
    .gm_cs, .g2_cs, .g3_cs, .r_cs, .c_cs,
    .v_source, .g_bank, .j_bank, .g_p, .j_p, .g_n, .j_n,
    .v_x, .v_rf, .i_rf, .v_lna_p, .v_lna_n);

  texwur_mixer mixer (
    .load, .back, .phase, .dt, .c_couple, .c_sw, .r_mixer, .c_mx, .r_buffer, .r_branch, .c_branch,
    .v_lna_p, .v_lna_n,
    .g_p, .j_p, .g_n, .j_n, .i_i_p, .i_i_n, .i_q_p, .i_q_n);

  // BUFFERS
  texwur_buffer buffer_i_p (.out, .dt, .k_buffer, .k2_buffer, .k3_buffer, .i_buffer, .r_b, .c_b, .r_top, .c_load,
                            .i_in(i_i_p), .v_out(bb_ip));
  texwur_buffer buffer_i_n (.out, .dt, .k_buffer, .k2_buffer, .k3_buffer, .i_buffer, .r_b, .c_b, .r_top, .c_load,
                            .i_in(i_i_n), .v_out(bb_in));
  texwur_buffer buffer_q_p (.out, .dt, .k_buffer, .k2_buffer, .k3_buffer, .i_buffer, .r_b, .c_b, .r_top, .c_load,
                            .i_in(i_q_p), .v_out(bb_qp));
  texwur_buffer buffer_q_n (.out, .dt, .k_buffer, .k2_buffer, .k3_buffer, .i_buffer, .r_b, .c_b, .r_top, .c_load,
                            .i_in(i_q_n), .v_out(bb_qn));

endmodule
