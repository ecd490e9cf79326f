# ======================================================================
# garbled_corner.toml       corner with an unreadable value
# ======================================================================

kit = "sky130"

[spice]
options = "gmin=1e-16 abstol=1e-16"

[[corner]]
name    = "tt_025C_0v40"
process = tt
vdd     = 0.40
temp    = 25
