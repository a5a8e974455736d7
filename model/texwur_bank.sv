// Four-path bank at X, each path a switch R_bank into its own C_BB to ground.
module texwur_bank (
  input  logic       load,               // Norton load at X for this step
  input  logic       back,               // X solved, capacitors take their new voltage
  input  logic [3:0] phase,
  input  real        dt,
  input  real        r_bank,
  input  real        c_bb,
  input  real        v_x,
  output real        g_x,                // drawn current g_x*v_x - j_x
  output real        j_x
);

  real v_bb [4];
  real g_path;
  int  path;

  initial for (int k = 0; k < 4; k++) v_bb[k] = 0.0;

  // Backward Euler makes a closed path's R_bank and C_BB a conductance
  // 1/(R_bank + dt/C_BB) to the capacitor's previous voltage.
  always @* g_path = 1.0 / (r_bank + dt / c_bb);

  always @(posedge load) begin
    case (phase)
      4'b0001: path = 0;
      4'b0010: path = 1;
      4'b0100: path = 2;
      4'b1000: path = 3;
      default: path = -1;
    endcase
    if (path < 0) begin
      g_x = 0.0;
      j_x = 0.0;
    end else begin
      g_x = g_path;
      j_x = g_path * v_bb[path];
    end
  end

  always @(posedge back)
    if (path >= 0) v_bb[path] = v_bb[path] + dt / c_bb * (g_path * v_x - j_x);

endmodule
