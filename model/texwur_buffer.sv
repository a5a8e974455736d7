// Common-gate current buffer: input resistance r_buffer, current gain k_buffer, one output pole.
module texwur_buffer (
  input  logic out,                      // input node solved, update the output
  input  real  dt,
  input  real  r_buffer, k_buffer, r_b, c_b, c_load,
  input  real  v_in,
  output real  v_out
);

  real a_out, gain, pole;

  initial v_out = 0.0;

  // current into the input raises the output
  always @* begin
    a_out = (c_b + c_load) / dt;
    gain = k_buffer / r_buffer / (a_out + 1.0 / r_b);
    pole = a_out / (a_out + 1.0 / r_b);
  end

  always @(posedge out) v_out = pole * v_out + gain * v_in;

endmodule
