* INN has a resistor to its piece but no capacitor.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Rw0 INN INN__1 10
Cw0 OUTP VSS 1f
Cw1 OUTN VSS 1f
Cw2 INP VSS 1f
Cw3 INP__1 VSS 1f
.ends ota
