* A capacitor line with a fifth word.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Cw0 OUTP VSS 1f
Cw1 OUTN VSS 1f m=2
Cw2 INP VSS 1f
Cw3 INN VSS 1f
.ends ota
