* folded, extracted by Magic
.subckt folded VDD OUT vdd
Cw0 VDD OUT 1e-15
.ends
