include = ["signoff/escml.limits.toml"]

[[corner]]
name = "tt"
lib = ["build/stage/escml_tt.lib"]

[library]
cells = ["cml_buf_1", "cml_ef_1", "cml_latch_1", "cml_div2_1"]
