// ----------------------------------------------------------------------
// and2_bench.v
// Precharge, evaluate and early-fall checks of dg_and2_1.
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module and2_bench;

  reg  A, B, CLK;
  wire Y;

  dg_and2_1 gate (.A(A), .B(B), .CLK(CLK), .Y(Y));

  `include "check.vh"

  initial begin
    checks = 0;
    failures = 0;

    // Precharge
    CLK = 0; A = 0; B = 0;
    check(1'b0, "precharge");
    A = 1; B = 1;
    check(1'b0, "precharge, inputs high");

    // Evaluate
    A = 0; B = 0;
    #1 CLK = 1;
    check(1'b0, "evaluate, inputs low");
    A = 1;
    check(1'b0, "evaluate, A high");
    B = 1;
    check(1'b1, "evaluate, A and B high");
    #5;
    check(1'b1, "held");

    // True input falls early
    A = 0;
    check(1'bx, "A falls after evaluate");
    A = 1;
    check(1'bx, "A rises again");
    CLK = 0;
    check(1'b0, "precharge after x");

    // Input falls before evaluate
    A = 0; B = 0;
    #1 CLK = 1;
    A = 1;
    check(1'b0, "A high, B low");
    A = 0;
    check(1'bx, "A falls while Y is 0, inside its hold");
    CLK = 0;
    check(1'b0, "precharge");

    // Unknown clock and inputs
    CLK = 1'bx;
    check(1'b0, "CLK x, inputs low");
    A = 1; B = 1;
    check(1'bx, "CLK x, inputs high");
    CLK = 0;
    check(1'b0, "precharge after CLK x");
    B = 1'bz;
    #1 CLK = 1;
    check(1'bx, "evaluate, B z");
    B = 1;
    check(1'bx, "B resolves high");
    CLK = 0; A = 0; B = 1'bx;
    #1 CLK = 1;
    check(1'b0, "evaluate, A low, B x");

    $display("%0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
