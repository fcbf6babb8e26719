/* made-up cells for the reader's tests { */
library (case_typ) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.05, 0.1");
  }
  power_lut_template (power_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.05, 0.1");
  }
  lu_table_template (swapped_3x4) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell (case_buf_1) {
    area : 7.2;
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "B";
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ( \
            "9, 9, 9, 9", \
            "9, 9, 9, 9", \
            "9, 9, 9, 9" \
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.11, 0.12, 0.15, 0.20", \
            "0.21, 0.22, 0.25, 0.30", \
            "0.41, 0.42, 0.45, 0.50" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.08, 0.09, 0.11, 0.15", \
            "0.16, 0.17, 0.19, 0.23", \
            "0.32, 0.33, 0.35, 0.39" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ("1.11, 1.12, 1.15, 1.20", "1.21, 1.22, 1.25, 1.30", "1.41, 1.42, 1.45, 1.50");
        }
        fall_power (power_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ("2.11, 2.12, 2.15, 2.20", "2.21, 2.22, 2.25, 2.30", "2.41, 2.42, 2.45, 2.50");
        }
      }
    }
  }
  cell (case_close_1) {
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ("0.11, 0.12, 0.15, 0.20", "0.21, 0.22, 0.25, 0.30", "0.41, 0.42, 0.45, 0.50");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ("0.11, 0.12, 0.15, 0.20", "0.21, 0.22, 0.24, 0.30", "0.41, 0.42, 0.45, 0.50");
        }
      }
    }
  }
  cell (case_bare_1) {
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ("0.11, 0.12, 0.15, 0.20", "0.21, 0.22, 0.25, 0.30");
        }
      }
    }
  }
  cell (case_swapped_1) {
    pin (X) {
      internal_power () {
        related_pin : "A";
        rise_power (delay_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ("1.11, 1.12, 1.15, 1.20", "1.21, 1.22, 1.25, 1.30", "1.41, 1.42, 1.45, 1.50");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (swapped_3x4) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05, 0.1");
          values ("0.11, 0.12, 0.15, 0.20", "0.21, 0.22, 0.25, 0.30", "0.41, 0.42, 0.45, 0.50");
        }
      }
    }
  }
}
