* A cell for the OTA runner's tests: the start-up's three transistors, one of them on a piece of
* START as extraction names it, and a transistor on a net that only begins like START.
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
XMUP START VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42
XMUS START__2 V1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2
XMUK VBP START VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2
XMNH STARTX STARTX VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2
.ends
