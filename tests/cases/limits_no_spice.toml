# limits_no_spice.toml   limits with corners and no simulator section

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
