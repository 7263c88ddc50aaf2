* An extracted OTA's wiring without its transistors, as sign-off writes it with parasitics "rc", for
* the AC measurement: pieces of OUTP and INN joined by resistors, a capacitor between two pieces of
* OUTP, couplings between the nets, and inner nets FOLDN and TAIL.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
Rw0 OUTP OUTP__a_10_20n1 21.7
Rw1 OUTP__a_10_20n1 OUTP__a_10_20n2 8.3
Rw2 INN INN__a_5_7n1 55.1
Rw3 OUTN OUTN__a_11_20n1 19.4
Cw0 OUTP VSS 2.31e-15
Cw1 OUTP__a_10_20n1 VSS 1.17e-15
Cw2 OUTP__a_10_20n2 VDD 6.2e-16
Cw3 OUTP__a_10_20n1 OUTP__a_10_20n2 4.4e-15
Cw4 OUTN VSS 3.05e-15
Cw5 OUTN__a_11_20n1 VDD 8.9e-16
Cw6 OUTN OUTP__a_10_20n2 2.7e-16
Cw7 INP TAIL 1.93e-15
Cw8 INN TAIL 1.41e-15
Cw9 INN__a_5_7n1 FOLDN 7.6e-16
Cw10 INP INN__a_5_7n1 1.2e-16
Cw11 INP untied_substrate 3.3e-16
Cw12 FOLDN MID 5.1e-16
Cw13 MID OUTP 1.02e-15
Cw14 TAIL VDD 4.48e-15
Rfloat0 FOLDN 0 1e15
Rfloat1 TAIL 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ota
