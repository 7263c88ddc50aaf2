* Both pairs just under 2 % apart, P the larger at the outputs and N at the inputs.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Cw0 OUTP VSS 5f
Cw1 OUTN VSS 4.901f
Cw2 INP VSS 9.801f
Cw3 INN VSS 10f
.ends ota
