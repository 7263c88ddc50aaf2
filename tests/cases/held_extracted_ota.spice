* An OTA of a few extracted pieces, for the start's map of the schematic solution onto its nodes
.subckt ota INP OUT VDD VSS
X0 tail__label0xt1 INP__label2xt3 out tail__label0xt1 sky130_fd_pr__pfet_01v8 ad=1.45 w=5 l=0.15
R0 tail__label0xt1 tail__label0xt2 12.5
C0 stray VSS 1e-15
.ends
