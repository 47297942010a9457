/* ----------------------------------------------------------------------
   split_hold.lib
   Domino case with hold tables of two first slews.
   ---------------------------------------------------------------------- */

library (droopguard_split_hold) {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template (hold_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.006, 0.174, 0.6408");
    index_2 ("0.006, 0.174, 0.6408");
  }
  cell (dg_case_2) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (hold_3x3) {
          values ("0.01, 0.02, 0.03", "0.01, 0.02, 0.03", "0.01, 0.02, 0.03");
        }
      }
    }
    pin (B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (hold_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.01, 0.02, 0.03", "0.01, 0.02, 0.03", "0.01, 0.02, 0.03");
        }
      }
    }
  }
}
