// ----------------------------------------------------------------------
// oa21_bench.v
// Parallel group and early-fall checks of dg_oa21_1.
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module oa21_bench;

  reg  A, B, C, CLK;
  wire Y;

  dg_oa21_1 gate (.A(A), .B(B), .C(C), .CLK(CLK), .Y(Y));

  `include "check.vh"

  initial begin
    checks = 0;
    failures = 0;

    // Precharge
    CLK = 0; A = 1; B = 1; C = 1;
    check(1'b0, "precharge, inputs high");

    // One branch of the parallel group
    A = 0; B = 0; C = 0;
    #1 CLK = 1;
    C = 1;
    check(1'b0, "evaluate, C high");
    A = 1;
    check(1'b1, "A is enough");
    B = 1;
    check(1'b1, "B rises too");
    A = 0;
    check(1'b1, "A falls, B holds the group");
    B = 0;
    check(1'bx, "B falls, group open");
    CLK = 0;
    check(1'b0, "precharge after x");

    // Other branch
    A = 0; B = 1; C = 1;
    #1 CLK = 1;
    check(1'b1, "B is enough");
    C = 0;
    check(1'bx, "C falls after evaluate");
    CLK = 0;
    check(1'b0, "precharge after x");

    // Input falls while Y is 0
    A = 0; B = 0; C = 0;
    #1 CLK = 1;
    C = 1;
    check(1'b0, "C high, group low");
    C = 0;
    check(1'bx, "C falls while Y is 0, inside its hold");
    CLK = 0;
    check(1'b0, "precharge");

    $display("%0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
