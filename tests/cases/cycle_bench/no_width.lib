/* ----------------------------------------------------------------------
   no_width.lib
   Domino case whose CLK pin has no pulse width.
   ---------------------------------------------------------------------- */

library (droopguard_no_width) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (dg_case_1) {
    pin (CLK) {
      direction : input;
      capacitance : 0.004;
    }
  }
}
