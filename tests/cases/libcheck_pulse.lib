library (libcheck_pulse) {
  time_unit : "1ps";
  voltage_unit : "1V";
  leakage_power_unit : "1mW";
  capacitive_load_unit (1, ff);
  lu_table_template (pulse_x) {
    variable_1 : related_pin_transition;
    index_1 ("4.0, 20.0, 80.0");
  }
  lu_table_template (delay_x) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.0, 15.0");
    index_2 ("10.0, 30.0");
  }
  cell (cml_div2_1) {
    pin (CK) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_x) {
          index_1 ("4.0, 20.0, 80.0");
          values ("7.5, 9.0, 30.0");
        }
        fall_constraint (pulse_x) {
          index_1 ("4.0, 20.0, 80.0");
          values ("6.5, 8.0, 28.0");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_x) {
          values ("8.0, 12.0", "10.0, 14.0");
        }
      }
    }
  }
}
