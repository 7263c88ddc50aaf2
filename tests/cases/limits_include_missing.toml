include = "tests/cases/no_such_limits.toml"

[[corner]]
name = "hot_low_supply"
process = "ff"
vdd = 1.62
temp = 125
