magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 250 10
rect 0 70 250 80
rect 0 10 10 70
rect 240 10 250 70
<< nmos >>
rect 30 30 40 40
rect 60 30 70 40
rect 90 30 100 40
rect 120 30 130 40
rect 150 30 160 40
rect 180 30 190 40
rect 210 30 220 40
<< metal1 >>
rect 0 0 250 10
rect 0 70 250 80
rect 0 10 10 70
rect 240 10 250 70
<< labels >>
rlabel metal1 s 0 0 10 80 4 VSS
port 1 nsew
<< end >>
