// Common-gate current buffer: input resistance r_buffer, current gain k_buffer, class-A limit, one output pole.
module texwur_buffer (
  input  logic out,                      // input node solved, update the output
  input  real  dt,
  input  real  r_buffer, k_buffer, i_buffer, r_b, c_b, c_load,
  input  real  v_in,
  output real  v_out
);

  real a_out, i_out;

  initial v_out = 0.0;

  always @* a_out = (c_b + c_load) / dt;

  // Current into the input raises the output. The signal current cannot take
  // more than the bias current i_buffer out of the device, so it saturates
  // there, softly.
  always @(posedge out) begin
    i_out = i_buffer * $tanh(k_buffer * v_in / r_buffer / i_buffer);
    v_out = (a_out * v_out + i_out) / (a_out + 1.0 / r_b);
  end

endmodule
