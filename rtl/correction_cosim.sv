`timescale 1ns / 1ps

// Vector ports only, because the co-simulation bridge reorders scalar ports.
module correction_cosim (
    input  logic [22:0] in_vec,
    output logic [6:0]  out_vec
);

  correction core (
      .clk  (in_vec[21]),
      .rst_n(in_vec[22]),
      .d    (in_vec[20:0]),
      .code (out_vec[5:0]),
      .flag (out_vec[6])
  );

endmodule
