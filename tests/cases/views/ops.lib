/* Made-up typ corner for the view tests, written by tests/cases/views/make_libs.py. */
library (trpass_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (trpass_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  default_operating_conditions : trpass_typ_1p20V_25C;
  cell (every_op_1) {
    area : 10;
    cell_leakage_power : 10;
    leakage_power () {
      value : 10;
      when : "!A&!B&!C&!D";
    }
    pin (X) {
      direction : "output";
      function : "(A ^ !B & C') | D + A * B C";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!C&!D";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9", \
            "0.31, 0.41, 0.51, 0.61, 0.71, 0.81, 0.91", \
            "0.32, 0.42, 0.52, 0.62, 0.72, 0.82, 0.92", \
            "0.33, 0.43, 0.53, 0.63, 0.73, 0.83, 0.93", \
            "0.34, 0.44, 0.54, 0.64, 0.74, 0.84, 0.94", \
            "0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95", \
            "0.36, 0.46, 0.56, 0.66, 0.76, 0.86, 0.96" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5", \
            "0.91, 1.01, 1.11, 1.21, 1.31, 1.41, 1.51", \
            "0.92, 1.02, 1.12, 1.22, 1.32, 1.42, 1.52", \
            "0.93, 1.03, 1.13, 1.23, 1.33, 1.43, 1.53", \
            "0.94, 1.04, 1.14, 1.24, 1.34, 1.44, 1.54", \
            "0.95, 1.05, 1.15, 1.25, 1.35, 1.45, 1.55", \
            "0.96, 1.06, 1.16, 1.26, 1.36, 1.46, 1.56" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1", \
            "0.41, 0.51, 0.61, 0.71, 0.81, 0.91, 1.01", \
            "0.42, 0.52, 0.62, 0.72, 0.82, 0.92, 1.02", \
            "0.43, 0.53, 0.63, 0.73, 0.83, 0.93, 1.03", \
            "0.44, 0.54, 0.64, 0.74, 0.84, 0.94, 1.04", \
            "0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05", \
            "0.46, 0.56, 0.66, 0.76, 0.86, 0.96, 1.06" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8", \
            "1.21, 1.31, 1.41, 1.51, 1.61, 1.71, 1.81", \
            "1.22, 1.32, 1.42, 1.52, 1.62, 1.72, 1.82", \
            "1.23, 1.33, 1.43, 1.53, 1.63, 1.73, 1.83", \
            "1.24, 1.34, 1.44, 1.54, 1.64, 1.74, 1.84", \
            "1.25, 1.35, 1.45, 1.55, 1.65, 1.75, 1.85", \
            "1.26, 1.36, 1.46, 1.56, 1.66, 1.76, 1.86" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C&!D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.006, 0.007, 0.008, 0.009, 0.01, 0.011, 0.012", \
            "0.0061, 0.0071, 0.0081, 0.0091, 0.0101, 0.0111, 0.0121", \
            "0.0062, 0.0072, 0.0082, 0.0092, 0.0102, 0.0112, 0.0122", \
            "0.0063, 0.0073, 0.0083, 0.0093, 0.0103, 0.0113, 0.0123", \
            "0.0064, 0.0074, 0.0084, 0.0094, 0.0104, 0.0114, 0.0124", \
            "0.0065, 0.0075, 0.0085, 0.0095, 0.0105, 0.0115, 0.0125", \
            "0.0066, 0.0076, 0.0086, 0.0096, 0.0106, 0.0116, 0.0126" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008, 0.009, 0.01, 0.011, 0.012, 0.013, 0.014", \
            "0.0081, 0.0091, 0.0101, 0.0111, 0.0121, 0.0131, 0.0141", \
            "0.0082, 0.0092, 0.0102, 0.0112, 0.0122, 0.0132, 0.0142", \
            "0.0083, 0.0093, 0.0103, 0.0113, 0.0123, 0.0133, 0.0143", \
            "0.0084, 0.0094, 0.0104, 0.0114, 0.0124, 0.0134, 0.0144", \
            "0.0085, 0.0095, 0.0105, 0.0115, 0.0125, 0.0135, 0.0145", \
            "0.0086, 0.0096, 0.0106, 0.0116, 0.0126, 0.0136, 0.0146" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
  }
}
