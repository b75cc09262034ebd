# limits_nokit_corner.toml   a corner whose process is not one of the kit's

[[corner]]
name    = "odd"
process = "nokit"
vdd     = 3.3
temp    = 27

[spice]
options = "reltol=1e-4"
