include = "signoff/accoupler.limits.toml"

[[corner]]
name = "hot_low_supply"
process = "ff"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {cload = 2.5e-13, fclk = 6.25e6}
