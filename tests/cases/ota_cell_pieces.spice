* A cell for the OTA runner's tests as R and C extraction writes it: a dummy whose drain and source
* sit on two pieces of VSS, in two cases, a transistor whose drain and source are pieces of two nets,
* and a transistor whose source and drain share only their first letters.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
X0 foldn__label9xt6 INP__label16xt19 tail__label5xt120 tail__label5xt10 sky130_fd_pr__pfet_01v8 w=5 l=0.15
X1 VSS__label24xt76 VSS__label24xt76 vss__a_8254_n2856n17 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X2 TAIL TAIL TAILX TAIL sky130_fd_pr__pfet_01v8 w=10 l=1
R0 VSS__label24xt76 vss__a_8254_n2856n17 12.5
.ends
