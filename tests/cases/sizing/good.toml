# sizing study configuration with the project limits
include = "signoff/kisma.limits.toml"

[spice]
options = "gmin=1e-16 abstol=1e-16 method=gear"
