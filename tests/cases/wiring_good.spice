* A cell for the wiring tests: pieces of OUTP, OUTN and INN joined by resistors, values in each
* notation that the reader takes, a line continued, a transistor and a capacitor on no net of interest,
* and a first subcircuit whose capacitors must not count.
.subckt other OUTP OUTN INP INN
Cw0 OUTP OUTN 1e-12
Cw1 INP VSS 1e-12
.ends other
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
X0 OUTP__1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
Rw0 OUTP OUTP__1 12.5
Rw1 OUTN OUTN__1 12.5
Rw2 INN INN__2 40.1
Cw0 OUTP VSS 3e-15
Cw1 OUTP__1 VSS 1.2f
Cw2 OUTN VSS 0.5fF
Cw3 OUTN__1 VSS 3.6f
Cw4 OUTN OUTP 2e-16
Cw5 MID OUTP 0.6F
Cw6 MID OUTN__1 5e-16
Cw7 INP VDD 2.5f
Cw8 INN
+ VDD 2.4e-15
Cw9 INN INP 0.1f
Cw10 INN__2 untied_substrate 0.15fF
Cw11 MID VSS 9f
Rfloat0 INN__2 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ota
