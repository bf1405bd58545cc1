`timescale 1ns / 1ps

// Reset test for the correction stage, which fails on any output bit that is X or Z once reset
// is asserted.
module tb_reset;

  logic        clk;
  logic        rst_n;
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

  localparam real PERIOD = 2.5;
  localparam real DECISION_DELAY = 0.4;
  localparam int  CHECKS = 127;

  int unknown_outputs = 0;
  int checks = 0;
  int seed = 7;

  task automatic check(input string phase);
    logic [6:0] outputs;
    int count;
    outputs = {code, flag};
    count = 0;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    if (count > 0 && unknown_outputs < 20)
      $display("%s at %0.3f ns: code %b flag %b", phase, $realtime, code, flag);
    unknown_outputs += count;
    checks++;
  endtask

  // comparator decisions
  // The latches hold an unknown state until their first rising clock edge, and a fresh
  // decision shortly after every edge from then on. The converter's clock runs through
  // reset, so d is already known at the first edge after release.
  initial begin
    d = 'x;
    @(posedge clk);
    forever begin
      #(DECISION_DELAY) d = 21'($urandom(seed));
      @(posedge clk);
    end
  end

  initial begin
    clk   = 1'bx;
    rst_n = 1'bx;

    // reset with the clock stopped
    #1 rst_n = 1'b0;
    #0.5 check("in reset, clock unknown");
    #3.5 check("in reset, clock unknown");

    // clock starts during reset
    #5 clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none
    repeat (4) begin
      @(negedge clk);
      check("in reset");
    end

    // release between edges, then run
    rst_n = 1'b1;
    repeat (60) begin
      @(negedge clk);
      check("after release");
    end

    // reset again while running, released just after a rising edge
    @(posedge clk);
    #0.3 rst_n = 1'b0;
    #0.1 check("in second reset");
    repeat (3) @(posedge clk);
    #0.2 rst_n = 1'b1;
    repeat (60) begin
      @(negedge clk);
      check("after second release");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    if (checks != CHECKS) $fatal(1, "%0d of %0d checks ran", checks, CHECKS);
    if (unknown_outputs > 0) $fatal(1, "%0d unknown output bits", unknown_outputs);
    $finish(0);
  end

endmodule
