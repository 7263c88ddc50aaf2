* Both pairs just over 2 % apart, N the larger at the outputs and P at the inputs.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Cw0 OUTP VSS 4.899f
Cw1 OUTN VSS 5f
Cw2 INP VSS 10f
Cw3 INN VSS 9.799f
.ends ota
