* OUTP on its pieces alone, one in lower case, beside two nets whose names only begin like it.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Rw0 OUTP OUTP__1 10
Rw1 OUTP__1 OUTP__a_12_34n2 10
Rw2 OUTP OUTP__3 10
Cw0 OUTP__1 VSS 1f
Cw1 OUTP__a_12_34n2 VSS 2f
Cw2 outp__3 VSS 0.5f
Cw3 OUTPX VSS 4f
Cw4 OUTP_1 VSS 8f
Cw5 OUTN VSS 1f
Cw6 INP VSS 1f
Cw7 INN VSS 1f
.ends ota
