magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 220 10
rect 0 110 220 120
rect 0 10 10 110
rect 210 10 220 110
<< nmos >>
rect 30 70 40 80
rect 60 70 70 80
rect 90 70 100 80
rect 120 70 130 80
rect 150 70 160 80
rect 180 70 190 80
rect 30 30 40 40
rect 60 30 70 40
rect 90 30 100 40
rect 120 30 130 40
rect 150 30 160 40
rect 180 30 190 40
<< metal1 >>
rect 0 0 220 10
rect 0 110 220 120
rect 0 10 10 110
rect 210 10 220 110
<< labels >>
rlabel metal1 s 0 0 10 120 4 VSS
port 1 nsew
<< end >>
