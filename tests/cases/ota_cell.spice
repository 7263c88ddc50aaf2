* A cell for the OTA runner's tests: two transistors, a dummy, a resistor and a capacitor, a line
* continued on the next, and a second subcircuit whose transistor must not count.
.subckt other A B
XO A B A B sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt ota INP INN OUTP OUTN MID VREF IBIAS VDD VSS
XM1[1] FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.15 W=5
+ nf=1
XMSN[0] FOLDN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XDUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10
XRAP OUTP MID VSS sky130_fd_pr__res_xhigh_po W=0.35 L=500
XCAP MID OUTP sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7
.ends
