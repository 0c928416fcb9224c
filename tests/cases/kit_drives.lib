/* kit_small.lib with two more drives: sg13g2_buf_2 and sg13g2_buf_4 have half and a quarter of
   the timing of sg13g2_buf_1 with rise and fall swapped, so their fall is the slower */
library (kit_drives) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.05");
    index_2 ("0.01, 0.03, 0.05");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.05");
    index_2 ("0.01, 0.03, 0.05");
  }
  lu_table_template (flop_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.001, 0.041");
  }
  lu_table_template (flop_2x2_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.041");
    index_2 ("0.01, 0.05");
  }
  power_lut_template (flop_power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.001, 0.041");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.10");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.05");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.10");
  }
  cell (sg13g2_and2_1) {
    area : 9.0;
    cell_leakage_power : 1;
    pin (A) {
      direction : "input";
      comment : "a cell that is passed over { with braces } in a string";
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.5;
    cell_leakage_power : 100000;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.10, 0.20, 0.40", \
            "0.14, 0.26, 0.50", \
            "0.20, 0.30, 0.70" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.05, 0.15, 0.25", \
            "0.06, 0.16, 0.26", \
            "0.08, 0.18, 0.28" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.09, 0.18, 0.36", \
            "0.12, 0.22, 0.45", \
            "0.18, 0.27, 0.60" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.04, 0.12, 0.20", \
            "0.05, 0.13, 0.21", \
            "0.07, 0.15, 0.23" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.004, 0.006, 0.008", \
            "0.006, 0.008, 0.010", \
            "0.008, 0.010, 0.012" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (sg13g2_buf_2) {
    area : 10.0;
    cell_leakage_power : 200000;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_3x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.07, 0.13, 0.25", \
            "0.1, 0.15, 0.35" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.025, 0.075, 0.125", \
            "0.03, 0.08, 0.13", \
            "0.04, 0.09, 0.14" \
          );
        }
        cell_rise (delay_3x3) {
          values ( \
            "0.045, 0.09, 0.18", \
            "0.06, 0.11, 0.225", \
            "0.09, 0.135, 0.3" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.02, 0.06, 0.1", \
            "0.025, 0.065, 0.105", \
            "0.035, 0.075, 0.115" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.004, 0.006, 0.008", \
            "0.006, 0.008, 0.010", \
            "0.008, 0.010, 0.012" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (sg13g2_buf_4) {
    area : 15.0;
    cell_leakage_power : 400000;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_3x3) {
          values ( \
            "0.025, 0.05, 0.1", \
            "0.035, 0.065, 0.125", \
            "0.05, 0.075, 0.175" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0125, 0.0375, 0.0625", \
            "0.015, 0.04, 0.065", \
            "0.02, 0.045, 0.07" \
          );
        }
        cell_rise (delay_3x3) {
          values ( \
            "0.0225, 0.045, 0.09", \
            "0.03, 0.055, 0.1125", \
            "0.045, 0.0675, 0.15" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.01, 0.03, 0.05", \
            "0.0125, 0.0325, 0.0525", \
            "0.0175, 0.0375, 0.0575" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.004, 0.006, 0.008", \
            "0.006, 0.008, 0.010", \
            "0.008, 0.010, 0.012" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 50;
    cell_leakage_power : 2000000;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.9");
        }
        cell_fall (scalar) {
          values ("0.9");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("0.006");
        }
        fall_power (scalar) {
          values ("0.004");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flop_2x2) {
          values ( \
            "0.20, 0.60", \
            "0.20, 0.60" \
          );
        }
        rise_transition (flop_2x2_load_first) {
          values ( \
            "0.02, 0.02", \
            "0.10, 0.10" \
          );
        }
        cell_fall (flop_2x2) {
          values ( \
            "0.18, 0.50", \
            "0.18, 0.50" \
          );
        }
        fall_transition (flop_2x2) {
          values ( \
            "0.01, 0.05", \
            "0.01, 0.05" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        cell_rise (scalar) {
          values ("0.9");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (flop_power_2x2) {
          values ( \
            "0.010, 0.010", \
            "0.010, 0.010" \
          );
        }
        fall_power (flop_power_2x2) {
          values ( \
            "0.006, 0.006", \
            "0.006, 0.006" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0.5");
        }
        fall_power (scalar) {
          values ("0.5");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.20, 0.20");
        }
        fall_constraint (width_2) {
          values ("0.25, 0.25");
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q * Q_N)";
        rise_power (scalar) {
          values ("0.001");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * Q * !Q_N)";
        rise_power (scalar) {
          values ("0.003");
        }
        fall_power (scalar) {
          values ("0.004");
        }
      }
      internal_power () {
        when : "(D * !RESET_B * !Q * Q_N)";
        rise_power (scalar) {
          values ("0.5");
        }
        fall_power (scalar) {
          values ("0.5");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.1");
        }
        fall_power (scalar) {
          values ("0.1");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.05, 0.05", \
            "0.05, 0.05" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.04, 0.04", \
            "0.04, 0.04" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.10, 0.12", \
            "0.14, 0.16" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.05, 0.06", \
            "0.07, 0.08" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_2) {
          values ("0.010, 0.010");
        }
        fall_power (passive_2) {
          values ("0.010, 0.010");
        }
      }
      internal_power () {
        when : "(!CLK * RESET_B)";
        rise_power (passive_2) {
          values ("0.0006, 0.0010");
        }
        fall_power (passive_2) {
          values ("0.0004, 0.0004");
        }
      }
      internal_power () {
        when : "(!CLK * !RESET_B)";
        rise_power (passive_2) {
          values ("0.9, 0.9");
        }
        fall_power (passive_2) {
          values ("0.9, 0.9");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.005;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
