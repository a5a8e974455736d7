// Four 25 % LO phases from the step count, phase k high in the k-th quarter.
module texwur_lo (
  input  int         count,
  input  int         steps,              // steps per LO period, a multiple of 4
  output logic [3:0] phase
);

  always_comb phase = 4'b0001 << ((count % steps) * 4 / steps);

endmodule
