include = "signoff/accoupler.limits.toml"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.98
temp = 125
