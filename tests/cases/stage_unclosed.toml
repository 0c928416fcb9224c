[library]
cells = ["cml_buf_1", "cml_ef_1", "cml_latch_1", "cml_div2_1"
