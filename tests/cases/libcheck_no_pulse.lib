library (libcheck_no_pulse) {
  time_unit : "1ps";
  voltage_unit : "1V";
  leakage_power_unit : "1mW";
  capacitive_load_unit (1, ff);
  cell (cml_div2_1) {
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 52.6;
    }
  }
}
