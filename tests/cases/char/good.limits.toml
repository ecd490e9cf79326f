# ======================================================================
# good.limits.toml          corners for the characteriser tests
# ======================================================================

kind = "cells"
kit  = "sky130"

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
