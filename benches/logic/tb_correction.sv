`timescale 1ns / 1ps

// Self-checking testbench for the correction logic. The reference is the ideal code of the
// fine sample position, worked out here from input positions and never from the RTL.
module tb_correction;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [20:0] d;
  logic [5:0]  code;
  logic        flag;

  correction dut (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (d),
      .code (code),
      .flag (flag)
  );

  always #1.25 clk = ~clk;

  // ideal decisions
  // Positions are code indices: the input lies inside code T, and T < 0 or T > 63 is
  // out of range. Each decision is taken from its own position.
  function automatic int wrap32(input int value);
    return ((value % 32) + 32) % 32;
  endfunction

  function automatic logic [20:0] decisions(input int fine_pos, input int coarse_pos,
                                            input int g4_pos, input int g5_pos,
                                            input int range_pos);
    logic [20:0] vector;
    for (int j = 0; j < 16; j++) vector[j] = wrap32(fine_pos - 8 - j) < 16;
    vector[16] = wrap32(coarse_pos - 8) < 16;
    vector[17] = wrap32(coarse_pos) < 16;
    vector[18] = (g4_pos >= 16) && (g4_pos < 48);
    vector[19] = g5_pos >= 32;
    vector[20] = (range_pos >= 0) && (range_pos <= 63);
    return vector;
  endfunction

  function automatic int clamp_code(input int position);
    if (position < 0) return 0;
    if (position > 63) return 63;
    return position;
  endfunction

  function automatic int distance(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  // scoreboard
  // A vector applied at one falling edge shows at the output two rising edges later.
  localparam int MAX_VECTORS = 400000;

  int   expected_code[MAX_VECTORS];
  int   tolerance[MAX_VECTORS];
  bit   expected_flag[MAX_VECTORS];
  bit   checked[MAX_VECTORS];
  int   issued = 0;
  int   failures = 0;
  bit   [15:0] walked = '0;
  int   last_exact_code = 0;

  // Icarus 13 reports $isunknown of a concatenation as 1, so we test the XOR reduction.
  function automatic bit outputs_unknown();
    return (^{code, flag}) === 1'bx;
  endfunction

  task automatic compare(input int index);
    bit bad;
    if (index < 0 || !checked[index]) return;
    bad = outputs_unknown() || (flag !== expected_flag[index]) ||
          (distance(int'(code), expected_code[index]) > tolerance[index]);
    if (bad) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at vector %0d: code %0d flag %b, expected %0d (+-%0d) flag %b",
                 index, code, flag, expected_code[index], tolerance[index],
                 expected_flag[index]);
    end
  endtask

  task automatic apply(input logic [20:0] vector, input int expect_code, input int expect_tol,
                       input bit expect_flag, input bit check);
    @(negedge clk);
    compare(issued - 2);
    d = vector;
    if (check) walked[{vector[16], vector[17], vector[0], ~vector[8]}] = 1'b1;
    expected_code[issued] = expect_code;
    tolerance[issued] = expect_tol;
    expected_flag[issued] = expect_flag;
    checked[issued] = check;
    issued++;
  endtask

  // one sample with its expected code, exact everywhere, end straddles included
  task automatic sample(input int fine_pos, input int coarse_pos, input int g4_pos,
                        input int g5_pos, input int range_pos);
    int expect_code;
    expect_code = clamp_code(fine_pos);
    apply(decisions(fine_pos, coarse_pos, g4_pos, g5_pos, range_pos), expect_code, 0, 1'b0,
          1'b1);
    last_exact_code = expect_code;
  endtask

  // flagged sample, the code must repeat
  task automatic uncorrectable(input int fine_pos, input int coarse_pos);
    apply(decisions(fine_pos, coarse_pos, coarse_pos, coarse_pos, coarse_pos), last_exact_code,
          0, 1'b1, 1'b1);
  endtask

  initial begin
    d = 'x;

    // reset
    repeat (3) @(negedge clk);
    if (outputs_unknown()) begin
      failures++;
      $display("unknown output during reset: code %b flag %b", code, flag);
    end
    rst_n = 1'b1;
    apply('0, 0, 0, 1'b0, 1'b0);
    apply('0, 0, 0, 1'b0, 1'b0);

    // every code from ideal decisions
    for (int position = 0; position < 64; position++)
      sample(position, position, position, position, position);

    // out of range both ways, up to 450 mV
    for (int position = -4; position < 0; position++)
      sample(position, position, position, position, position);
    for (int position = 64; position < 68; position++)
      sample(position, position, position, position, position);

    // end straddles of one code
    sample(-1, 0, 0, 0, 0);
    sample(0, -1, -1, -1, -1);
    sample(64, 63, 63, 63, 63);
    sample(63, 64, 64, 64, 64);

    // cases 4 and 8 with g4 = 0, wider straddles
    for (int skew = 1; skew < 8; skew++) begin
      sample(-1, skew - 1, skew - 1, skew - 1, skew - 1);
      sample(64, 64 - skew, 64 - skew, 64 - skew, 64 - skew);
      sample(-4, -4 + skew, -4 + skew, -4 + skew, -4 + skew);
      sample(67, 67 - skew, 67 - skew, 67 - skew, 67 - skew);
    end

    // coarse offset tolerance
    // The coarse decisions come from up to 7 codes either side of the fine one, and
    // G4R and G5R from up to 7 codes either side of the other coarse decisions.
    for (int fine_pos = -4; fine_pos < 68; fine_pos++)
      for (int skew = -7; skew <= 7; skew++)
        for (int g4_skew = -7; g4_skew <= 7; g4_skew++)
          for (int g5_skew = -7; g5_skew <= 7; g5_skew++) begin
            if (fine_pos + skew < -4 || fine_pos + skew > 67) continue;
            sample(fine_pos, fine_pos + skew, fine_pos + skew + g4_skew,
                   fine_pos + skew + g5_skew, fine_pos + skew);
          end

    // in-range comparator offset
    // The range decision comes from up to 7 codes either side of the other coarse decisions.
    for (int fine_pos = -4; fine_pos < 68; fine_pos++)
      for (int skew = -7; skew <= 7; skew++)
        for (int range_skew = -7; range_skew <= 7; range_skew++) begin
          if (fine_pos + skew < -4 || fine_pos + skew > 67) continue;
          sample(fine_pos, fine_pos + skew, fine_pos + skew, fine_pos + skew,
                 fine_pos + skew + range_skew);
        end

    // flag and repeat
    // Two octaves apart the Q and I pairs both disagree (cases 9 to 12).
    for (int position = 0; position < 48; position += 5) begin
      sample(position, position, position, position, position);
      uncorrectable(position + 16, position);
      uncorrectable(position + 17, position + 1);
      sample(position + 1, position + 1, position + 1, position + 1, position + 1);
      uncorrectable(position, position + 16);
    end

    // flush
    apply('0, 0, 0, 1'b0, 1'b0);
    apply('0, 0, 0, 1'b0, 1'b0);
    @(negedge clk);
    compare(issued - 2);

    $display("failures = %0d", failures);
    $display("codes_walked = %0d", $countones(walked));
    $finish(0);
  end

endmodule
