// ----------------------------------------------------------------------
// hold.v
// One OA21 slice with every pin on a port.
// ----------------------------------------------------------------------

module hold (clk, a, b, c, y);
  input  clk, a, b, c;
  output y;

  dg_oa21_1 slice (.CLK(clk), .A(a), .B(b), .C(c), .Y(y));
endmodule
