* A capacitor whose value is not a capacitance.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Cw0 OUTP VSS 1f
Cw1 OUTN VSS 1.0.5f
Cw2 INP VSS 1f
Cw3 INN VSS 1f
.ends ota
