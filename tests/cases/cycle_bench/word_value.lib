/* ----------------------------------------------------------------------
   word_value.lib
   Domino case with a word in a pulse-width table.
   ---------------------------------------------------------------------- */

library (droopguard_word_value) {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
  }
  cell (dg_case_1) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.9, wide, 0.95");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.15, 0.3, 0.7");
        }
      }
    }
  }
}
