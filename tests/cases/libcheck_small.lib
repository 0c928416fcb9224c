library (libcheck_small) {
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1mW";
  voltage_map (VCC, 3.0);
  voltage_map (VEE, 0);
  cell (cml_buf_1) {
    pin (A) {
      direction : input;
      internal_power () {
        rise_power (scalar) {
          values ("0.34843");
        }
        fall_power (scalar) {
          values ("-0.26758");
        }
      }
    }
    pin (A_N) {
      direction : input;
    }
  }
}
