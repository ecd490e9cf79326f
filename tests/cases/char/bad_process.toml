# ======================================================================
# bad_process.toml          corner naming a process the kit lacks
# ======================================================================

kit = "sky130"

[spice]
options = "gmin=1e-16 abstol=1e-16"

[[corner]]
name    = "xx_025C_0v40"
process = "xx"
vdd     = 0.40
temp    = 25
