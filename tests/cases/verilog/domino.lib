/* ----------------------------------------------------------------------
   domino.lib
   Made-up AND2 and OA21 domino cells for the writer.
   ---------------------------------------------------------------------- */

library (droopguard_cases) {
  comment : "values are made up";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.039;
  default_max_fanout : 20;
  default_max_transition : 0.174;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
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
  lu_table_template (MPW_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174");
  }
  cell (dg_and2_1) {
    area : 9.216;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      max_transition : 0.174;
      capacitance : 0.0019;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "-0.0893, -0.0721, -0.0588", \
            "-0.0802, -0.0634, -0.0497", \
            "-0.0731, -0.0559, -0.0418" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "-0.3483, -0.3921, -0.4507", \
            "-0.3712, -0.4158, -0.4733", \
            "-0.4025, -0.4466, -0.5049" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 0.174;
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "-0.0712, -0.0634, -0.0689", \
            "-0.0655, -0.0561, -0.0603", \
            "-0.0748, -0.0672, -0.0720" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "-0.2744, -0.2519, -0.2302", \
            "-0.2561, -0.2333, -0.2128", \
            "-0.2398, -0.2176, -0.1987" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0041;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.1820, 0.1795, 0.1760" \
          );
        }
        fall_constraint (MPW_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.1404, 0.1562, 0.1488" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "CLK&A&B";
      max_capacitance : 0.039;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0612, 0.0874, 0.1105", \
            "0.0688, 0.0951, 0.1183", \
            "0.0791, 0.1056, 0.1290" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0221, 0.1043, 0.1668", \
            "0.0254, 0.1061, 0.1680", \
            "0.0302, 0.1090, 0.1702" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0415, 0.0583, 0.0736", \
            "0.0472, 0.0641, 0.0795", \
            "0.0560, 0.0731, 0.0887" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0187, 0.0712, 0.1104", \
            "0.0209, 0.0730, 0.1119", \
            "0.0246, 0.0758, 0.1141" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0534, 0.0797, 0.1029", "0.0601, 0.0866, 0.1098", "0.0703, 0.0969, 0.1203");
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0221, 0.1043, 0.1668", "0.0254, 0.1061, 0.1680", "0.0302, 0.1090, 0.1702");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0498, 0.0760, 0.0991", "0.0569, 0.0832, 0.1064", "0.0674, 0.0938, 0.1171");
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0221, 0.1043, 0.1668", "0.0254, 0.1061, 0.1680", "0.0302, 0.1090, 0.1702");
        }
      }
    }
  }
  cell (dg_oa21_1) {
    area : 9.216;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      max_transition : 0.174;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "-0.0562, -0.0503, -0.0547", \
            "-0.0641, -0.0588, -0.0620", \
            "-0.0735, -0.0679, -0.0711" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "-0.4530, -0.4127, -0.3712", \
            "-0.4688, -0.4291, -0.3880", \
            "-0.4902, -0.4495, -0.4081" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 0.174;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "-0.0792, -0.0861, -0.0944", \
            "-0.0718, -0.0785, -0.0869", \
            "-0.0647, -0.0713, -0.0798" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "-0.2206, -0.2451, -0.2738", \
            "-0.2389, -0.2637, -0.2925", \
            "-0.2573, -0.2820, -0.3114" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      max_transition : 0.174;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0218, 0.0247, 0.0276", \
            "0.0196, 0.0224, 0.0251", \
            "0.0171, 0.0198, 0.0224" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.0131, 0.0158, 0.0187", \
            "0.0112, 0.0139, 0.0166", \
            "0.0094, 0.0120, 0.0146" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0043;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.2015, 0.2043, 0.2088" \
          );
        }
        fall_constraint (MPW_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ( \
            "0.1655, 0.1630, 0.1602" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "CLK&(A|B)&C";
      max_capacitance : 0.039;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0785, 0.1051, 0.1287", \
            "0.0857, 0.1123, 0.1360", \
            "0.0962, 0.1229, 0.1468" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0221, 0.1043, 0.1668", \
            "0.0254, 0.1061, 0.1680", \
            "0.0302, 0.1090, 0.1702" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0468, 0.0639, 0.0794", \
            "0.0540, 0.0712, 0.0868", \
            "0.0633, 0.0806, 0.0963" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0187, 0.0712, 0.1104", \
            "0.0209, 0.0730, 0.1119", \
            "0.0246, 0.0758, 0.1141" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0668, 0.0935, 0.1170", "0.0741, 0.1007, 0.1315", "0.0917, 0.1185, 0.1422");
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0221, 0.1043, 0.1668", "0.0254, 0.1061, 0.1680", "0.0302, 0.1090, 0.1702");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0649, 0.0916, 0.1150", "0.0718, 0.0985, 0.1221", "0.0823, 0.1091, 0.1328");
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0221, 0.1043, 0.1668", "0.0254, 0.1061, 0.1680", "0.0302, 0.1090, 0.1702");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0583, 0.0849, 0.1083", "0.0655, 0.0921, 0.1156", "0.0759, 0.1027, 0.1263");
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0221, 0.1043, 0.1668", "0.0254, 0.1061, 0.1680", "0.0302, 0.1090, 0.1702");
        }
      }
    }
  }
}
