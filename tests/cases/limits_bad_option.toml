# limits_bad_option.toml   an option without a value

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[spice]
options = "reltol=1e-4 gmin"
