/* the cells of the sequential stage with cml_ef_1 twice */
library (escml_tt) {
  delay_model : table_lookup;
  lu_table_template (delay_cml_buf_1) {
    variable_1 : input_net_transition;
    index_1 ("4.0000, 8.0000");
  }
  cell (cml_buf_1) {
    area : 20.1600;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_cml_buf_1) {
          values ( \
            "1.0000, 2.0000" );
        }
      }
    }
  }
  cell (cml_ef_1) {
    area : 10.0800;
  }
  cell (cml_ef_1) {
    area : 10.0800;
  }
  cell ("cml_latch_1") {
    area : 30.2400;
    latch (IQ, IQN) {
      enable : "CK";
    }
  }
  cell (cml_div2_1) {
    area : 60.4800;
  }
}
