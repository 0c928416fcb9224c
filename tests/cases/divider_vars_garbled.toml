include = "signoff/escml.limits.toml"

[vars]
divider_cw_ff = "20"
this line is no key
