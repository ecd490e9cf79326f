# ======================================================================
# no_options.toml           configuration without simulator options
# ======================================================================

include = "tests/cases/char/good.limits.toml"

[spice]
include = []
