/* ----------------------------------------------------------------------
   no_rising_edge.lib
   Domino buffer with no rising_edge CLK arc.
   ---------------------------------------------------------------------- */

library (droopguard_no_rising_edge) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.0186, 0.0966, 0.174");
  }
  cell (dg_buf_1) {
    pin (A) {
      direction : input;
      max_transition : 0.174;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          values ("-0.0301, -0.0285, -0.0262", "-0.0334, -0.0317, -0.0293", "-0.0362, -0.0346, -0.0321");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_3x3) {
          values ("-0.3112, -0.3138, -0.3170", "-0.3124, -0.3151, -0.3186", "-0.3133, -0.3162, -0.3199");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_3) {
          values ("0.1731, 0.1706, 0.1672");
        }
        fall_constraint (MPW_3) {
          values ("0.1350, 0.1498, 0.1427");
        }
      }
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.039;
      function : "CLK&A";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) {
          values ("0.0392, 0.0556, 0.0705", "0.0448, 0.0613, 0.0763", "0.0534, 0.0701, 0.0853");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_3x3) {
          values ("0.0502, 0.0761, 0.0990", "0.0570, 0.0832, 0.1062", "0.0671, 0.0934, 0.1166");
        }
      }
    }
  }
}
