// Current-driven 4-phase passive mixer: coupling capacitors, 8 switches, C_mx and the buffers' inputs.
module texwur_mixer (
  input  logic       load,               // Norton loads at lna_p and lna_n for this step
  input  logic       back,               // LNA outputs solved, solve the switch and baseband nodes
  input  logic [3:0] phase,
  input  real        dt,
  input  real        c_couple, c_sw, r_mixer, c_mx,
  input  real        r_buffer,           // buffer input resistance at low frequency
  input  real        r_branch, c_branch, // and the conductance its load's pole adds above it
  input  real        v_lna_p, v_lna_n,
  output real        g_p, j_p,           // drawn current g*v - j
  output real        g_n, j_n,
  output real        i_i_p, i_i_n, i_q_p, i_q_n  // current into each buffer
);

  real a_mx, a_sw, g_branch, y_bb, g_switch, g_node, g_lna, g_node_open, g_lna_open;
  real v_sw_p, v_sw_n;
  real v_cc_p, v_cc_n;                   // across C_couple, lna side less switch side
  real v_bb [4];                         // baseband nodes i_p, i_n, q_p, q_n
  real v_branch [4];                     // across each node's C_branch
  real j_bb [4];                         // each node's history current
  real i_in [4];                         // each node's current into its buffer
  real j_switch_p, j_node_p, node_p;
  real j_switch_n, j_node_n, node_n;
  real i_cc, i_branch;
  int  to_p, to_n;                       // nodes that sw_p and sw_n reach, -1 while open

  initial begin
    for (int k = 0; k < 4; k++) begin
      v_bb[k] = 0.0;
      v_branch[k] = 0.0;
    end
    v_sw_p = 0.0;
    v_sw_n = 0.0;
    v_cc_p = 0.0;
    v_cc_n = 0.0;
    i_i_p = 0.0;
    i_i_n = 0.0;
    i_q_p = 0.0;
    i_q_n = 0.0;
  end

  // COEFFICIENTS
  // Each side is a ladder lna -> C_couple -> sw -> R_mixer -> baseband node
  // with backward Euler companions. It is reduced from the baseband end to a
  // Norton load at the LNA output, and once the LNA has solved that node the
  // same steps run back down to the baseband node. Each baseband node holds
  // C_mx, the buffer's low-frequency conductance and a series R-C branch for
  // the conductance that the buffer gains above its load's pole.
  always @* begin
    a_mx = c_mx / dt;
    a_sw = c_sw / dt;
    g_branch = 1.0 / (r_branch + dt / c_branch);
    y_bb = a_mx + 1.0 / r_buffer + g_branch;
    g_switch = 1.0 / (r_mixer + 1.0 / y_bb);
    g_node = g_switch + a_sw;
    g_lna = 1.0 / (dt / c_couple + 1.0 / g_node);
    g_node_open = a_sw;
    g_lna_open = 1.0 / (dt / c_couple + 1.0 / a_sw);
  end

  // MIXER MAP
  // sw_p reaches i_p, q_n, i_n, q_p on phases 0 to 3 and sw_n the opposite
  // output, which puts a tone above the LO at a positive frequency of I + jQ.
  always @(posedge load) begin
    case (phase)
      4'b0001: begin to_p = 0; to_n = 1; end
      4'b0010: begin to_p = 3; to_n = 2; end
      4'b0100: begin to_p = 1; to_n = 0; end
      4'b1000: begin to_p = 2; to_n = 3; end
      default: begin to_p = -1; to_n = -1; end
    endcase
    for (int k = 0; k < 4; k++) j_bb[k] = a_mx * v_bb[k] + g_branch * v_branch[k];

    if (to_p >= 0) begin
      j_switch_p = g_switch * j_bb[to_p] / y_bb;
      j_switch_n = g_switch * j_bb[to_n] / y_bb;
      node_p = g_node;
      node_n = g_node;
      g_p = g_lna;
      g_n = g_lna;
    end else begin
      j_switch_p = 0.0;
      j_switch_n = 0.0;
      node_p = g_node_open;
      node_n = g_node_open;
      g_p = g_lna_open;
      g_n = g_lna_open;
    end

    j_node_p = j_switch_p + a_sw * v_sw_p;
    j_node_n = j_switch_n + a_sw * v_sw_n;
    j_p = g_p * (j_node_p / node_p + v_cc_p);
    j_n = g_n * (j_node_n / node_n + v_cc_n);
  end

  // BACK SUBSTITUTION
  always @(posedge back) begin
    i_cc = g_p * v_lna_p - j_p;
    v_cc_p = v_cc_p + dt / c_couple * i_cc;
    v_sw_p = (i_cc + j_node_p) / node_p;

    i_cc = g_n * v_lna_n - j_n;
    v_cc_n = v_cc_n + dt / c_couple * i_cc;
    v_sw_n = (i_cc + j_node_n) / node_n;

    // closed nodes from their switch, open ones decay into their buffer
    for (int k = 0; k < 4; k++) v_bb[k] = j_bb[k] / y_bb;
    if (to_p >= 0) begin
      v_bb[to_p] = (g_switch * v_sw_p - j_switch_p + j_bb[to_p]) / y_bb;
      v_bb[to_n] = (g_switch * v_sw_n - j_switch_n + j_bb[to_n]) / y_bb;
    end

    for (int k = 0; k < 4; k++) begin
      i_branch = g_branch * (v_bb[k] - v_branch[k]);
      v_branch[k] = v_branch[k] + dt / c_branch * i_branch;
      i_in[k] = v_bb[k] / r_buffer + i_branch;
    end
    i_i_p = i_in[0];
    i_i_n = i_in[1];
    i_q_p = i_in[2];
    i_q_n = i_in[3];
  end

endmodule
