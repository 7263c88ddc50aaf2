* mim_unit, extracted by Magic
.subckt mim_unit TOP BOTTOM
X0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends
