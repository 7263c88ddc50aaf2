* A cell for the OTA runner's tests with no transistor.
.subckt ota A B
XRAP A B B sky130_fd_pr__res_xhigh_po W=0.35 L=500
.ends
