# limits_nokit.toml   limits of a kit that this machine does not hold

kind = "analog"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[spice]
options = "reltol=1e-4"
