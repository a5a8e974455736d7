// Current-driven 4-phase passive mixer: coupling capacitors, 8 switches and C_mx.
module texwur_mixer (
  input  logic       load,               // Norton loads at lna_p and lna_n for this step
  input  logic       back,               // LNA outputs solved, solve the switch and baseband nodes
  input  logic [3:0] phase,
  input  real        dt,
  input  real        c_couple, c_sw, r_mixer, c_mx,
  input  real        r_buffer,           // buffer input resistance at every baseband node
  input  real        v_lna_p, v_lna_n,
  output real        g_p, j_p,           // drawn current g*v - j
  output real        g_n, j_n,
  output real        v_i_p, v_i_n, v_q_p, v_q_n
);

  real a_mx, a_sw, y_bb, g_switch, g_node, g_lna, g_node_open, g_lna_open, decay;
  real v_sw_p, v_sw_n;
  real v_cc_p, v_cc_n;                   // across C_couple, lna side less switch side
  real j_bb_p, j_switch_p, j_node_p, node_p;
  real j_bb_n, j_switch_n, j_node_n, node_n;
  real i_cc;
  logic closed;

  initial begin
    v_i_p = 0.0;
    v_i_n = 0.0;
    v_q_p = 0.0;
    v_q_n = 0.0;
    v_sw_p = 0.0;
    v_sw_n = 0.0;
    v_cc_p = 0.0;
    v_cc_n = 0.0;
  end

  // COEFFICIENTS
  // Each side is a ladder lna -> C_couple -> sw -> R_mixer -> baseband node
  // with backward Euler companions. It is reduced from the baseband end to a
  // Norton load at the LNA output, and once the LNA has solved that node the
  // same steps run back down to the baseband node.
  always @* begin
    a_mx = c_mx / dt;
    a_sw = c_sw / dt;
    y_bb = a_mx + 1.0 / r_buffer;
    decay = a_mx / y_bb;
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
    closed = 1'b1;
    case (phase)
      4'b0001: begin j_bb_p = a_mx * v_i_p; j_bb_n = a_mx * v_i_n; end
      4'b0010: begin j_bb_p = a_mx * v_q_n; j_bb_n = a_mx * v_q_p; end
      4'b0100: begin j_bb_p = a_mx * v_i_n; j_bb_n = a_mx * v_i_p; end
      4'b1000: begin j_bb_p = a_mx * v_q_p; j_bb_n = a_mx * v_q_n; end
      default: closed = 1'b0;
    endcase

    if (closed) begin
      j_switch_p = g_switch * j_bb_p / y_bb;
      j_switch_n = g_switch * j_bb_n / y_bb;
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
    case (phase)
      4'b0001: begin
        v_i_p = (g_switch * v_sw_p - j_switch_p + j_bb_p) / y_bb;
        v_i_n = (g_switch * v_sw_n - j_switch_n + j_bb_n) / y_bb;
        v_q_p = decay * v_q_p;
        v_q_n = decay * v_q_n;
      end
      4'b0010: begin
        v_q_n = (g_switch * v_sw_p - j_switch_p + j_bb_p) / y_bb;
        v_q_p = (g_switch * v_sw_n - j_switch_n + j_bb_n) / y_bb;
        v_i_p = decay * v_i_p;
        v_i_n = decay * v_i_n;
      end
      4'b0100: begin
        v_i_n = (g_switch * v_sw_p - j_switch_p + j_bb_p) / y_bb;
        v_i_p = (g_switch * v_sw_n - j_switch_n + j_bb_n) / y_bb;
        v_q_p = decay * v_q_p;
        v_q_n = decay * v_q_n;
      end
      4'b1000: begin
        v_q_p = (g_switch * v_sw_p - j_switch_p + j_bb_p) / y_bb;
        v_q_n = (g_switch * v_sw_n - j_switch_n + j_bb_n) / y_bb;
        v_i_p = decay * v_i_p;
        v_i_n = decay * v_i_n;
      end
      default: begin
        v_i_p = decay * v_i_p;
        v_i_n = decay * v_i_n;
        v_q_p = decay * v_q_p;
        v_q_n = decay * v_q_n;
      end
    endcase
  end

endmodule
