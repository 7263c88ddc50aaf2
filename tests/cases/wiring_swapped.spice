* The good wiring cell with OUTP and OUTN, and INP and INN, exchanged in every capacitor.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Rw0 OUTN OUTN__1 12.5
Rw1 OUTP OUTP__1 12.5
Rw2 INP INP__2 40.1
Cw0 OUTN VSS 3e-15
Cw1 OUTN__1 VSS 1.2f
Cw2 OUTP VSS 0.5fF
Cw3 OUTP__1 VSS 3.6f
Cw4 OUTP OUTN 2e-16
Cw5 MID OUTN 0.6F
Cw6 MID OUTP__1 5e-16
Cw7 INN VDD 2.5f
Cw8 INP VDD 2.4e-15
Cw9 INP INN 0.1f
Cw10 INP__2 untied_substrate 0.15fF
Cw11 MID VSS 9f
Rsubstrate untied_substrate 0 1m
.ends ota
