library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 184.817;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.2418, 0.06", "0.07, 0.08, 0.09");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.1791, 0.06", "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.2238, 0.06", "0.07, 0.08, 0.09");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.1764, 0.06", "0.07, 0.08, 0.09");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.00518, 0.006", "0.007, 0.008, 0.009");
        }
        fall_power (POWER_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.00473, 0.006", "0.007, 0.008, 0.009");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.00697, 0.006", "0.007, 0.008, 0.009");
        }
        fall_power (POWER_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.00862, 0.006", "0.007, 0.008, 0.009");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 610.0;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.3100, 0.06", "0.07, 0.08, 0.09");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.2900, 0.06", "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.3365, 0.06", "0.07, 0.08, 0.09");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.0300, 0.006", "0.007, 0.008, 0.009");
        }
        fall_power (POWER_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.0250, 0.006", "0.007, 0.008, 0.009");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0.0");
        }
        fall_power (POWER_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.0150, 0.006", "0.007, 0.008, 0.009");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
