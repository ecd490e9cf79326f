# sizing study configuration with a broken table
[spice
options = "gmin=1e-16 abstol=1e-16 method=gear"
