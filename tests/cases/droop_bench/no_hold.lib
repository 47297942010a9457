/* ----------------------------------------------------------------------
   no_hold.lib
   Domino case whose pin has only a setup arc.
   ---------------------------------------------------------------------- */

library (droopguard_no_hold) {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  cell (dg_case_1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          values ("0.01, 0.02, 0.03", "0.01, 0.02, 0.03", "0.01, 0.02, 0.03");
        }
      }
    }
  }
}
