include = "signoff/escml.limits.toml"

[library]
divider_cw_ff = "20"
