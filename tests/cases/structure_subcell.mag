magic
tech sky130A
magscale 1 2
timestamp 0
use sky130_fd_pr__nfet_01v8_JEAS9X unit_0
transform 1 0 30 0 1 30
box 0 0 10 10
<< end >>
