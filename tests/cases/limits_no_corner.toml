kind = "analog"
kit = "sky130"

[[spec]]
name = "tau"
figure = "lock.tau_ns"
