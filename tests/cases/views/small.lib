library (small) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.02, 0.1");
  }
  cell (xor2_case_1) {
    area : 14.5152;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.05, 0.07, 0.09", "0.06, 0.12, 0.16", "0.11, 0.17, 0.3");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.04, 0.06, 0.08", "0.05, 0.14, 0.15", "0.1, 0.16, 0.29");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.020, 0.1");
          values ("0.05, 0.07, 0.09", "0.06, 0.13, 0.16", "0.11, 0.17, 0.3");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.020, 0.1");
          values ("0.04, 0.06, 0.08", "0.05, 0.15, 0.15", "0.1, 0.16, 0.29");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}
