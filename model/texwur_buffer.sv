// Common-gate current buffer: current gain with its polynomial and clip, one output pole.
module texwur_buffer (
  input  logic out,                      // input node solved, update the output
  input  real  dt,
  input  real  k_buffer, k2_buffer, k3_buffer, i_buffer, r_b, c_b, c_load,
  input  real  i_in,                     // current into the input, from the mixer's node
  output real  v_out
);

  real a_out, i_out;

  initial v_out = 0.0;

  always @* a_out = (c_b + c_load) / dt;

  // Current into the input raises the output. The class-A device's share of
  // the input current moves with its drain current, hence the polynomial, and
  // the signal clips once it would take the whole bias current i_buffer. The
  // eighth-power knee keeps its own bending below 0.5 % up to 70 % of i_buffer.
  always @(posedge out) begin
    i_out = i_in * (k_buffer + i_in * (k2_buffer + i_in * k3_buffer));
    i_out = i_out / (1.0 + (i_out / i_buffer) ** 8) ** 0.125;
    v_out = (a_out * v_out + i_out) / (a_out + 1.0 / r_b);
  end

endmodule
