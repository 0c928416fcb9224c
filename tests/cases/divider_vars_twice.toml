include = "signoff/escml.limits.toml"

[vars]
divider_cw_ff = "20"
divider_cw_ff = "35"
