# ======================================================================
# nokit.limits.toml         a kit that is not installed
# ======================================================================

kind = "cells"
kit  = "nokit"

[[corner]]
name    = "tt_025C_0v40"
process = "tt"
vdd     = 0.40
temp    = 25

[[corner]]
name    = "ss_n40C_0v40"
process = "ss"
vdd     = 0.40
temp    = -40
