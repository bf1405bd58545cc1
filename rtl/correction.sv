`timescale 1ns / 1ps

// Digital error correction for the 6-bit folding and interpolating converter.
// We first align the coarse MSBs to the Q and I folder decisions, then correct them with
// Algorithm 2 of "Error Correction Algorithm for Folding/Interpolation ADC" (section III),
// which compares the coarse (qf, if) pair with the fine (qi, ii) pair of the interpolator.
// Out-of-range samples clamp to 0 or 63, and the four uncorrectable cases raise flag and
// hold the previous code. A code shows two clock edges after its decisions.
module correction (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [20:0] d,
    output logic [5:0]  code,
    output logic        flag
);

  logic [20:0] decision;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) decision <= '0;
    else        decision <= d;
  end

  // decision fields
  logic [15:0] fine;
  logic        qf, coarse_i, g4r, g5r, in_range;

  assign fine     = decision[15:0];
  assign qf       = decision[16];
  assign coarse_i = decision[17];
  assign g4r      = decision[18];
  assign g5r      = decision[19];
  assign in_range = decision[20];

  // fine encoder
  logic qi, ii, g2, g1, g0;

  assign qi = fine[0];
  assign ii = ~fine[8];
  assign g2 = ~(fine[4] ^ fine[12]);
  assign g1 = fine[2] ^ fine[6] ^ fine[10] ^ fine[14];
  assign g0 = ^{fine[15], fine[13], fine[11], fine[9], fine[7], fine[5], fine[3], fine[1]};

  // coarse alignment
  // g5 and g4 take their edges from the I folder, so the G5R and G4R comparators only need
  // to be right away from their own thresholds.
  logic g5, g4;

  assign g5 = (!qf && g4r) ? coarse_i : g5r;
  assign g4 = qf ? (g5r ? coarse_i : ~coarse_i) : g4r;

  // case table
  logic i_moved, q_moved, uncorrectable, flip4, flip5;

  assign i_moved       = coarse_i ^ ii;
  assign q_moved       = qf ^ qi;
  assign uncorrectable = i_moved & q_moved;
  assign flip4         = i_moved & ~q_moved & qf;
  assign flip5         = i_moved & ~q_moved & ~qf & g4;

  // range ends
  // With qf = 0 and g4 = 0 the coarse sample lies within 8 codes of a +-400 mV end, where
  // the I fold crosses zero. There we take the fine sample's side of the end from ii, so
  // the in-range comparator only has to be right away from its own threshold, like G4R
  // and G5R. We never flip g5 there (63 would wrap to 0). An uncorrectable sample says
  // nothing about that side, so it keeps the in-range decision.
  logic end_window, fine_in_range;

  assign end_window    = ~qf & ~g4 & ~uncorrectable;
  assign fine_in_range = end_window ? (ii ^ g5) : in_range;

  logic [5:0] gray, binary;

  assign gray = {g5 ^ flip5, g4 ^ flip4, qi, g2, g1, g0};

  // gray to binary
  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : gray_to_binary
    assign binary[bit_index] = ^gray[5:bit_index];
  end

  // output register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      flag <= 1'b0;
    end else if (!fine_in_range) begin
      code <= {6{g5}};
      flag <= 1'b0;
    end else if (uncorrectable) begin
      flag <= 1'b1;
    end else begin
      code <= binary;
      flag <= 1'b0;
    end
  end

endmodule
