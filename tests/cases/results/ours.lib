library (rulix_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (ru_culg_nand3_1) {
    area : 19.96;
    cell_leakage_power : 153.5;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.11", "0.02, 0.20");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.12", "0.02, 0.30");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.13", "0.02, 0.22");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.14", "0.02, 0.31");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.010");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.011");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.020");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.021");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.15", "0.02, 0.25");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.16", "0.02, 0.35");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.17", "0.02, 0.26");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.18", "0.02, 0.34");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.012");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.013");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.022");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.023");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
