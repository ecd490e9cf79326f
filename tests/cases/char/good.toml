# ======================================================================
# good.toml                 characteriser configuration, well formed
# ======================================================================

include = "tests/cases/char/good.limits.toml"

[spice]
options = "gmin=1e-16 abstol=1e-16 method=gear"

[library]
cells = ["kisma__inv_1",
         "kisma__tie_1"]

[[corner]]
name = "tt_025C_0v40"
lib  = ["lib/kisma__tt_025C_0v40.lib"]
