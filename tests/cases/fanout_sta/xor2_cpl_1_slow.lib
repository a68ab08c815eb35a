/* Hand-made case of xor2_cpl_1 at the slow corner, in the style of the kit's
   slow library. The numbers are made up and round. Only the arcs of the pass-fed
   pins are given, in both states of B. */
library (trpass_case_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (trpass_case_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : trpass_case_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (xor2_cpl_1) {
    area : 21.7728;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1) && (B_N == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&!B_N";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.1, 0.16, 0.7", \
            "0.2, 0.26, 0.8", \
            "0.9, 0.96, 1.5" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.05, 0.1, 0.6", \
            "0.1, 0.15, 0.65", \
            "0.5, 0.55, 1" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.08, 0.12, 0.5", \
            "0.18, 0.22, 0.6", \
            "0.8, 0.84, 1.2" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.04, 0.08, 0.5", \
            "0.08, 0.12, 0.55", \
            "0.4, 0.45, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        sdf_cond : "(B == 1'b1) && (B_N == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!B_N";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.12, 0.18, 0.72", \
            "0.22, 0.28, 0.82", \
            "0.92, 0.98, 1.52" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.05, 0.1, 0.6", \
            "0.1, 0.15, 0.65", \
            "0.5, 0.55, 1" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.09, 0.13, 0.51", \
            "0.19, 0.23, 0.61", \
            "0.81, 0.85, 1.21" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.04, 0.08, 0.5", \
            "0.08, 0.12, 0.55", \
            "0.4, 0.45, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0) && (B_N == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&B_N";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 1.1, 1.5", \
            "1.1, 1.2, 1.6", \
            "1.5, 1.6, 2" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.5, 0.6, 1", \
            "0.6, 0.7, 1.1", \
            "1, 1.1, 1.5" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 1.1, 1.5", \
            "1.1, 1.2, 1.6", \
            "1.5, 1.6, 2" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.5, 0.6, 1", \
            "0.6, 0.7, 1.1", \
            "1, 1.1, 1.5" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        sdf_cond : "(B == 1'b0) && (B_N == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B&B_N";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 1.1, 1.5", \
            "1.1, 1.2, 1.6", \
            "1.5, 1.6, 2" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.5, 0.6, 1", \
            "0.6, 0.7, 1.1", \
            "1, 1.1, 1.5" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 1.1, 1.5", \
            "1.1, 1.2, 1.6", \
            "1.5, 1.6, 2" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.5, 0.6, 1", \
            "0.6, 0.7, 1.1", \
            "1, 1.1, 1.5" \
          );
        }
      }
    }
    pin (X_N) {
      direction : "output";
      function : "!(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1) && (B_N == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!B_N";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.1, 0.16, 0.7", \
            "0.2, 0.26, 0.8", \
            "0.9, 0.96, 1.5" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.05, 0.1, 0.6", \
            "0.1, 0.15, 0.65", \
            "0.5, 0.55, 1" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.08, 0.12, 0.5", \
            "0.18, 0.22, 0.6", \
            "0.8, 0.84, 1.2" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.04, 0.08, 0.5", \
            "0.08, 0.12, 0.55", \
            "0.4, 0.45, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        sdf_cond : "(B == 1'b1) && (B_N == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&!B_N";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.12, 0.18, 0.72", \
            "0.22, 0.28, 0.82", \
            "0.92, 0.98, 1.52" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.05, 0.1, 0.6", \
            "0.1, 0.15, 0.65", \
            "0.5, 0.55, 1" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.09, 0.13, 0.51", \
            "0.19, 0.23, 0.61", \
            "0.81, 0.85, 1.21" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.04, 0.08, 0.5", \
            "0.08, 0.12, 0.55", \
            "0.4, 0.45, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0) && (B_N == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B&B_N";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 1.1, 1.5", \
            "1.1, 1.2, 1.6", \
            "1.5, 1.6, 2" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.5, 0.6, 1", \
            "0.6, 0.7, 1.1", \
            "1, 1.1, 1.5" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 1.1, 1.5", \
            "1.1, 1.2, 1.6", \
            "1.5, 1.6, 2" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.5, 0.6, 1", \
            "0.6, 0.7, 1.1", \
            "1, 1.1, 1.5" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        sdf_cond : "(B == 1'b0) && (B_N == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&B_N";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 1.1, 1.5", \
            "1.1, 1.2, 1.6", \
            "1.5, 1.6, 2" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.5, 0.6, 1", \
            "0.6, 0.7, 1.1", \
            "1, 1.1, 1.5" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 1.1, 1.5", \
            "1.1, 1.2, 1.6", \
            "1.5, 1.6, 2" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.5, 0.6, 1", \
            "0.6, 0.7, 1.1", \
            "1, 1.1, 1.5" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.0038;
      fanout_load : 2.666;
    }
    pin (A_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.0038;
      fanout_load : 2.666;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (B_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
  }
}
