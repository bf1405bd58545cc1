`timescale 1ns / 1ps

// Drives the correction stage with one decision word a clock from vectors.hex and writes
// each code and flag, two edges later, to codes.txt.
module tb_encoder_vectors;

  localparam int MAX_VECTORS = 8192;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [20:0] d = '0;
  logic [5:0]  code;
  logic        flag;
  logic [20:0] vectors[MAX_VECTORS];
  int          count;
  int          out;

  correction dut (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (d),
      .code (code),
      .flag (flag)
  );

  initial begin
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count");
    $readmemh("vectors.hex", vectors, 0, count - 1);
    out = $fopen("codes.txt", "w");
    #3 rst_n = 1'b1;

    // the code of vector n shows after the second rising edge that follows it
    for (int n = 0; n < count + 2; n++) begin
      if (n < count) d = vectors[n];
      #1 clk = 1'b1;
      if (n >= 2) $fdisplay(out, "%0d %0d", code, flag);
      #1 clk = 1'b0;
    end
    $fclose(out);
    $finish;
  end

endmodule
