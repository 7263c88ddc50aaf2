* A Gm cell cut down to the devices that the loops bench moves, for its tests.
.subckt gm_cell VDD VSS VS VCM MID
XMVA[1] TUNEA VCM TAILV TAILV sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27
+ nf=1 mult=1 m=1
XMVA[0] TUNEA VCM TAILV TAILV sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27 nf=1 mult=1 m=1
XMVB1 TUNEB FOLLOWER1 TAILV TAILV sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27 nf=1 mult=1 m=1
XMCA[0] CMFBA VS TAILC TAILC sky130_fd_pr__pfet_01v8 L=0.5 W=27 nf=1 mult=1 m=1
XMCAB CMFBA VS TAILC TAILC sky130_fd_pr__pfet_01v8 L=0.5 W=27 nf=1 mult=1 m=1
XMCB[0] CMFBB MID TAILC TAILC sky130_fd_pr__pfet_01v8 L=0.5 W=27 nf=1 mult=1 m=1
.ends
