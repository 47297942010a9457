/* ----------------------------------------------------------------------
   garbled.lib
   Domino buffer with an attribute missing its semicolon.
   ---------------------------------------------------------------------- */

library (droopguard_garbled) {
  time_unit : "1ns";
  cell (dg_buf_1) {
    pin (A) {
      direction : input
      capacitance : 0.0019;
    }
    pin (Y) {
      direction : output;
      function : "CLK&A";
    }
  }
}
