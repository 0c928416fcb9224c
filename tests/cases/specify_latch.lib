library (specify_latch) {
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1mW";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("2, 10, 50");
  }
  lu_table_template (check_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5, 10, 20");
    index_2 ("5, 10, 20");
  }
  cell (cml_latch_1) {
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (check_3x3) {
          values ("1, 1, 1", "1, 2.5, 1", "1, 1, 1");
        }
        fall_constraint (check_3x3) {
          values ("1, 1, 1", "1, 3.5, 1", "1, 1, 1");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (check_3x3) {
          values ("0, 0, 0", "0, -1.25, 0", "0, 0, 0");
        }
        fall_constraint (check_3x3) {
          values ("0, 0, 0", "0, -0.75, 0", "0, 0, 0");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("1, 2, 3", "4, 9, 6", "7, 8, 5");
        }
        cell_fall (delay_3x3) {
          values ("1, 2, 3", "4, 9.5, 6", "7, 8, 5");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("1, 2, 3", "4, 11, 6", "7, 8, 5");
        }
        cell_fall (delay_3x3) {
          values ("1, 2, 3", "4, 12, 6", "7, 8, 5");
        }
      }
    }
  }
}
