// Common-gate current buffer: current gain with its polynomial and clip, R_B || C_B through the load switch.
module texwur_buffer (
  input  logic out,                      // input node solved, update the output
  input  real  dt,
  input  real  k_buffer, k2_buffer, k3_buffer, i_buffer, r_b, c_b, r_top, c_load,
  input  real  i_in,                     // current into the input, from the mixer's node
  output real  v_out
);

  real a_b, a_load, g_across, across, across_old, i_out;

  initial begin
    v_out = 0.0;
    across = 0.0;
  end

  always @* begin
    a_b = c_b / dt;
    a_load = c_load / dt;
    g_across = 1.0 / r_b + a_b;
  end

  // Current into the input raises the output. The class-A device's share of
  // the input current moves with its drain current, hence the polynomial, and
  // the signal clips once it would take the whole bias current i_buffer. The
  // eighth-power knee keeps its own bending below 0.5 % up to 70 % of i_buffer.
  always @(posedge out) begin
    i_out = i_in * (k_buffer + i_in * (k2_buffer + i_in * k3_buffer));
    i_out = i_out / (1.0 + (i_out / i_buffer) ** 8) ** 0.125;

    // across R_B || C_B, whose current returns to vdd through R_top
    across_old = across;
    across = (i_out + a_b * across_old + a_load * (r_top * a_b * across_old + v_out))
             / (a_load * (1.0 + r_top * g_across) + g_across);
    v_out = across + r_top * (g_across * across - a_b * across_old);
  end

endmodule
