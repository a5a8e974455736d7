// Noise-cancelling LNA: C_in coupling to X, the input node X, and the CG and CS branches.
module texwur_lna (
  input  logic front,                    // loads known, solve X and the outputs
  input  real  dt,
  input  real  r_source,                 // bench source, passed in because a real port carries no current
  input  real  c_in, c_x, r_lna,
  input  real  gm_cg, g2_cg, g3_cg, r_cg, c_cg,
  input  real  gm_cs, g2_cs, g3_cs, r_cs, c_cs,
  input  real  v_source,                 // open-circuit source voltage
  input  real  g_bank, j_bank,           // Norton loads from the bank at X
  input  real  g_p, j_p,                 // and from the mixer at lna_p and lna_n
  input  real  g_n, j_n,
  output real  v_x,
  output real  v_rf,
  output real  i_rf,                     // into rf_in
  output real  v_lna_p,
  output real  v_lna_n
);

  real v_cin;                            // across C_in, rf_in side less X
  real g_in, a_x, a_p, a_n, i_cg, i_cs;

  initial begin
    v_cin = 0.0;
    v_x = 0.0;
    v_lna_p = 0.0;
    v_lna_n = 0.0;
  end

  // COEFFICIENTS
  // Backward Euler turns the source resistance in series with C_in into a
  // conductance 1/(R_s + dt/C_in) to the source less C_in's previous voltage.
  always @* g_in = 1.0 / (r_source + dt / c_in);
  always @* a_x = c_x / dt;
  always @* a_p = c_cg / dt;
  always @* a_n = c_cs / dt;

  always @(posedge front) begin
    // INPUT NODE X
    v_x = (g_in * (v_source - v_cin) + a_x * v_x + j_bank) / (g_in + a_x + 1.0 / r_lna + g_bank);
    i_rf = g_in * (v_source - v_cin - v_x);
    v_rf = v_source - r_source * i_rf;
    v_cin = v_cin + dt / c_in * i_rf;

    // BRANCH CURRENTS
    i_cg = v_x * (gm_cg + v_x * (g2_cg + v_x * g3_cg));
    i_cs = v_x * (gm_cs + v_x * (g2_cs + v_x * g3_cs));

    // OUTPUT NODES
    v_lna_p = (i_cg + a_p * v_lna_p + j_p) / (1.0 / r_cg + a_p + g_p);
    v_lna_n = (i_cs + a_n * v_lna_n + j_n) / (1.0 / r_cs + a_n + g_n);
  end

endmodule
