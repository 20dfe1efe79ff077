library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.05, 0.1, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.01, 0.1, 1");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 1");
  }
  /* The middle entry of every table differs from its neighbours, and
     setup takes its rise table while hold takes its fall table. */
  cell (lat) {
    area : 20;
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "PHI1";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.11, 0.12, 0.13", "0.14, 0.35, 0.16", "0.17, 0.18, 0.19");
        }
        fall_constraint (constraint_3x3) {
          values ("0.21, 0.22, 0.23", "0.24, 0.25, 0.26", "0.27, 0.28, 0.29");
        }
      }
      timing () {
        related_pin : "PHI1";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09");
        }
        fall_constraint (constraint_3x3) {
          values ("0.51, 0.52, 0.53", "0.54, 0.085, 0.56", "0.57, 0.58, 0.59");
        }
      }
    }
    pin (PHI1) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "PHI1";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.31, 0.32, 0.33");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.05, 0.1, 0.3");
          values ( \
            "1.00, 1.01, 1.02, 1.03, 1.04", \
            "1.10, 1.11, 1.12, 1.13, 1.14", \
            "1.20, 1.21, 1.22, 1.23, 1.24" \
          );
        }
        cell_fall (delay_3x5) {
          values ( \
            "2.00, 2.01, 2.02, 2.03, 2.04", \
            "2.10, 2.11, 2.12, 2.13, 2.14", \
            "2.20, 2.21, 2.22, 2.23, 2.24" \
          );
        }
      }
      timing () {
        related_pin : "PHI1";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x5) {
          values ("3.00, 3.01, 3.02, 3.03, 3.04", "3.10, 3.11, 3.12, 3.13, 3.14", "3.20, 3.21, 3.22, 3.23, 3.24");
        }
        cell_fall (delay_3x5) {
          values ("4.00, 4.01, 4.02, 4.03, 4.04", "4.10, 4.11, 4.12, 4.13, 4.14", "4.20, 4.21, 4.22, 4.23, 4.24");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "PHI1";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x5) {
          values ("5.00, 5.01, 5.02, 5.03, 5.04", "5.10, 5.11, 5.12, 5.13, 5.14", "5.20, 5.21, 5.22, 5.23, 5.24");
        }
        cell_fall (delay_3x5) {
          values ("6.00, 6.01, 6.02, 6.03, 6.04", "6.10, 6.11, 6.12, 6.13, 6.14", "6.20, 6.21, 6.22, 6.23, 6.24");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "PHI1";
      data_in : "D";
    }
  }
}
