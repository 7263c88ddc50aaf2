* wiring, extracted by Magic
.subckt wiring A B C D
Cw0 A B 7.1e-15
Cw1 A C 3.4e-15
Cw2 A D 4.7e-16
Cw3 B C 1.25e-15
Cw4 B D 2.05e-15
Cw5 C D 1.13e-14
Cw6 A untied_substrate 6.2e-16
Cw7 B untied_substrate 2.9e-15
Cw8 C untied_substrate 5.3e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends
