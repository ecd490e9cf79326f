# sizing study configuration without simulator options
include = "signoff/kisma.limits.toml"

[spice]
