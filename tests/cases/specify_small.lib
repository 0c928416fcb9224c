library (specify_small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1mW";
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02");
    index_2 ("2, 12.5, 32, 50");
  }
  cell (cml_buf_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          values ("0.001, 0.002, 0.003, 0.0035", "0.004, 0.0061, 0.008, 0.009", "0.007, 0.008, 0.0091, 0.0095");
        }
        cell_fall (delay_3x4) {
          values ("0.001, 0.002, 0.003, 0.0035", "0.0045, 0.0066, 0.0085, 0.0095", "0.007, 0.008, 0.0092, 0.0096");
        }
      }
    }
  }
}
