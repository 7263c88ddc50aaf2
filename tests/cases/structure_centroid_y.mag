magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 160 10
rect 0 225 160 235
rect 0 10 10 225
rect 150 10 160 225
<< nmos >>
rect 30 195 40 205
rect 60 195 70 205
rect 90 195 100 205
rect 120 195 130 205
rect 30 110 40 120
rect 60 110 70 120
rect 90 110 100 120
rect 120 110 130 120
rect 30 30 40 40
rect 60 30 70 40
rect 90 30 100 40
rect 120 30 130 40
<< metal1 >>
rect 0 0 160 10
rect 0 225 160 235
rect 0 10 10 225
rect 150 10 160 225
<< labels >>
rlabel metal1 s 0 0 10 120 4 VSS
port 1 nsew
<< end >>
