// ----------------------------------------------------------------------
// pipeline.v
// Kit flops, a three-stage domino cascade and kit latches.
// ----------------------------------------------------------------------

module pipeline (clk, reset_n, a, b, c, d, e, f, g, q1, q2, q3);

  input  clk, reset_n, a, b, c, d, e, f, g;
  output q1, q2, q3;

  wire clk_n;
  wire launched_a, launched_b, launched_c, launched_d, launched_e, launched_f, launched_g;
  wire y1, y2, y3;

  // Launch on the falling clock
  sg13g2_inv_1    clock_inverter (.A(clk), .Y(clk_n));
  sg13g2_dfrbpq_1 launch_a (.CLK(clk_n), .D(a), .RESET_B(reset_n), .Q(launched_a));
  sg13g2_dfrbpq_1 launch_b (.CLK(clk_n), .D(b), .RESET_B(reset_n), .Q(launched_b));
  sg13g2_dfrbpq_1 launch_c (.CLK(clk_n), .D(c), .RESET_B(reset_n), .Q(launched_c));
  sg13g2_dfrbpq_1 launch_d (.CLK(clk_n), .D(d), .RESET_B(reset_n), .Q(launched_d));
  sg13g2_dfrbpq_1 launch_e (.CLK(clk_n), .D(e), .RESET_B(reset_n), .Q(launched_e));
  sg13g2_dfrbpq_1 launch_f (.CLK(clk_n), .D(f), .RESET_B(reset_n), .Q(launched_f));
  sg13g2_dfrbpq_1 launch_g (.CLK(clk_n), .D(g), .RESET_B(reset_n), .Q(launched_g));

  // Domino cascade on the same clock
  dg_and3_1  stage_1 (.A(launched_a), .B(launched_b), .C(launched_c), .CLK(clk), .Y(y1));
  dg_oa21_1  stage_2 (.A(y1), .B(launched_d), .C(launched_e), .CLK(clk), .Y(y2));
  dg_oa211_1 stage_3 (.A(y2), .B(launched_f), .C(launched_g), .D(launched_d), .CLK(clk), .Y(y3));

  // Capture while the clock is high
  sg13g2_dlhq_1 capture_1 (.D(y1), .GATE(clk), .Q(q1));
  sg13g2_dlhq_1 capture_2 (.D(y2), .GATE(clk), .Q(q2));
  sg13g2_dlhq_1 capture_3 (.D(y3), .GATE(clk), .Q(q3));

endmodule
