* Capacitors between pieces of OUTP, which store no charge, beside one from OUTP to VSS.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Rw0 OUTP OUTP__1 10
Rw1 OUTP__1 OUTP__2 10
Cw0 OUTP__1 OUTP__2 5f
Cw1 OUTP OUTP__2 7f
Cw2 OUTP VSS 1f
Cw3 OUTN VSS 1f
Cw4 INP VSS 1f
Cw5 INN VSS 1f
.ends ota
