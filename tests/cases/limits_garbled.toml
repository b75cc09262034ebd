# limits_garbled.toml   a table header cut short

kind = "analog"
[[corner
name = "tt"
