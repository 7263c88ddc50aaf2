magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 160 10
rect 30 30 40
<< end >>
