/* cml_ef_1 alone from lib/escml_tt.lib at c67a745, before its load index was changed: a case of char/between.tcl */
library (escml_tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1mW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.0;
  voltage_map (VCC, 3.0);
  voltage_map (VEE, 0);
  voltage_map (VB, 1.1400);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (tt) {
    process : 1;
    temperature : 27;
    voltage : 3.0;
  }
  lu_table_template (delay_cml_ef_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
    index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
  }
  cell (cml_ef_1) {
    area : 798.3360;
    cell_leakage_power : 7.68093;
    leakage_power () {
      when : "A & !A_N";
      value : 7.68093;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 7.68093;
    }
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    pg_pin (VB) {
      pg_type : internal_power;
      voltage_name : VB;
    }
    pin (A) {
      direction : input;
      capacitance : 4.3263;
      rise_capacitance : 4.3290;
      fall_capacitance : 4.3236;
      max_transition : 63.5000;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      internal_power () {
        rise_power (scalar) {
          values ("0.22845");
        }
        fall_power (scalar) {
          values ("-0.23700");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 4.3258;
      rise_capacitance : 4.3284;
      fall_capacitance : 4.3233;
      max_transition : 63.5000;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      internal_power () {
        rise_power (scalar) {
          values ("-0.23700");
        }
        fall_power (scalar) {
          values ("0.22845");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 501.0290;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "0.4513, 0.6479, 1.3500, 3.2630, 8.9931", \
            "0.4650, 0.6747, 1.4486, 3.8687, 9.8415", \
            "0.4717, 0.6904, 1.5220, 4.3810, 11.9270", \
            "0.4744, 0.6981, 1.5660, 4.7357, 14.3851", \
            "0.4732, 0.6995, 1.5879, 4.9536, 16.4008" );
        }
        rise_transition (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "4.2241, 4.2132, 4.2833, 5.8606, 18.2276", \
            "8.3639, 8.3505, 8.3496, 9.0428, 19.2578", \
            "16.4412, 16.4336, 16.4078, 16.6902, 23.2983", \
            "32.3021, 32.2936, 32.2626, 32.2937, 35.1502", \
            "63.4525, 63.4434, 63.4090, 63.3092, 64.5051" );
        }
        cell_fall (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "0.5194, 0.8174, 2.2050, 10.1020, 44.9313", \
            "0.4958, 0.7533, 1.9410, 8.4161, 42.7042", \
            "0.4830, 0.7254, 1.7581, 7.0650, 38.6028", \
            "0.4714, 0.7072, 1.6749, 6.1313, 32.1253", \
            "0.4541, 0.6867, 1.6260, 5.6198, 26.4884" );
        }
        fall_transition (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "4.2701, 4.3323, 5.5592, 16.9207, 63.0439", \
            "8.3967, 8.4053, 8.6929, 16.8856, 63.0555", \
            "16.4782, 16.4892, 16.5595, 19.6351, 62.9103", \
            "32.3458, 32.3557, 32.3995, 33.1736, 63.5166", \
            "63.5098, 63.5192, 63.5585, 63.8005, 74.9827" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "0.4513, 0.6479, 1.3500, 3.2630, 8.9931", \
            "0.4650, 0.6747, 1.4486, 3.8687, 9.8415", \
            "0.4717, 0.6904, 1.5220, 4.3810, 11.9270", \
            "0.4744, 0.6981, 1.5660, 4.7357, 14.3851", \
            "0.4732, 0.6995, 1.5879, 4.9536, 16.4008" );
        }
        rise_transition (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "4.2241, 4.2132, 4.2833, 5.8606, 18.2276", \
            "8.3639, 8.3505, 8.3496, 9.0428, 19.2578", \
            "16.4412, 16.4336, 16.4078, 16.6902, 23.2983", \
            "32.3021, 32.2936, 32.2626, 32.2937, 35.1502", \
            "63.4525, 63.4434, 63.4090, 63.3092, 64.5051" );
        }
        cell_fall (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "0.5194, 0.8174, 2.2050, 10.1020, 44.9313", \
            "0.4958, 0.7533, 1.9410, 8.4161, 42.7042", \
            "0.4830, 0.7254, 1.7581, 7.0650, 38.6028", \
            "0.4714, 0.7072, 1.6749, 6.1313, 32.1253", \
            "0.4541, 0.6867, 1.6260, 5.6198, 26.4884" );
        }
        fall_transition (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "4.2701, 4.3323, 5.5592, 16.9207, 63.0439", \
            "8.3967, 8.4053, 8.6929, 16.8856, 63.0555", \
            "16.4782, 16.4892, 16.5595, 19.6351, 62.9103", \
            "32.3458, 32.3557, 32.3995, 33.1736, 63.5166", \
            "63.5098, 63.5192, 63.5585, 63.8005, 74.9827" );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
      max_capacitance : 501.0290;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "0.4302, 0.6273, 1.3322, 3.2522, 8.9865", \
            "0.4437, 0.6541, 1.4296, 3.8549, 9.8345", \
            "0.4524, 0.6713, 1.5038, 4.3655, 11.9204", \
            "0.4597, 0.6835, 1.5517, 4.7227, 14.3793", \
            "0.4678, 0.6942, 1.5828, 4.9496, 16.4029" );
        }
        rise_transition (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "4.2284, 4.2158, 4.2812, 5.8479, 18.2305", \
            "8.3686, 8.3555, 8.3520, 9.0370, 19.2624", \
            "16.4490, 16.4414, 16.4156, 16.6939, 23.3066", \
            "32.3168, 32.3084, 32.2778, 32.3083, 35.1672", \
            "63.4807, 63.4719, 63.4385, 63.3421, 64.5432" );
        }
        cell_fall (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "0.4868, 0.7806, 2.1596, 10.0354, 44.8436", \
            "0.4649, 0.7203, 1.8993, 8.3508, 42.6146", \
            "0.4505, 0.6920, 1.7198, 7.0082, 38.5090", \
            "0.4343, 0.6694, 1.6341, 6.0760, 32.0254", \
            "0.4077, 0.6397, 1.5764, 5.5590, 26.3807" );
        }
        fall_transition (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "4.2656, 4.3204, 5.4944, 16.8245, 62.8942", \
            "8.3924, 8.4001, 8.6731, 16.7936, 62.9053", \
            "16.4701, 16.4809, 16.5485, 19.5716, 62.7590", \
            "32.3310, 32.3406, 32.3836, 33.1433, 63.3666", \
            "63.4812, 63.4903, 63.5284, 63.7641, 74.8584" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "0.4302, 0.6273, 1.3322, 3.2522, 8.9865", \
            "0.4437, 0.6541, 1.4296, 3.8549, 9.8345", \
            "0.4524, 0.6713, 1.5038, 4.3655, 11.9204", \
            "0.4597, 0.6835, 1.5517, 4.7227, 14.3793", \
            "0.4678, 0.6942, 1.5828, 4.9496, 16.4029" );
        }
        rise_transition (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "4.2284, 4.2158, 4.2812, 5.8479, 18.2305", \
            "8.3686, 8.3555, 8.3520, 9.0370, 19.2624", \
            "16.4490, 16.4414, 16.4156, 16.6939, 23.3066", \
            "32.3168, 32.3084, 32.2778, 32.3083, 35.1672", \
            "63.4807, 63.4719, 63.4385, 63.3421, 64.5432" );
        }
        cell_fall (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "0.4868, 0.7806, 2.1596, 10.0354, 44.8436", \
            "0.4649, 0.7203, 1.8993, 8.3508, 42.6146", \
            "0.4505, 0.6920, 1.7198, 7.0082, 38.5090", \
            "0.4343, 0.6694, 1.6341, 6.0760, 32.0254", \
            "0.4077, 0.6397, 1.5764, 5.5590, 26.3807" );
        }
        fall_transition (delay_cml_ef_1) {
          index_1 ("4.2684, 8.3829, 16.4634, 32.3330, 63.5000");
          index_2 ("2.0000, 7.9568, 31.6553, 125.9374, 501.0290");
          values ( \
            "4.2656, 4.3204, 5.4944, 16.8245, 62.8942", \
            "8.3924, 8.4001, 8.6731, 16.7936, 62.9053", \
            "16.4701, 16.4809, 16.5485, 19.5716, 62.7590", \
            "32.3310, 32.3406, 32.3836, 33.1433, 63.3666", \
            "63.4812, 63.4903, 63.5284, 63.7641, 74.8584" );
        }
      }
    }
  }
}
