magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 230 10
rect 0 110 230 120
rect 0 10 10 110
rect 220 10 230 110
<< nmos >>
rect 100 70 110 80
rect 130 70 140 80
rect 160 70 170 80
rect 190 70 200 80
rect 38 30 48 40
rect 68 30 78 40
rect 98 30 108 40
rect 128 30 138 40
<< metal1 >>
rect 0 0 230 10
rect 0 110 230 120
rect 0 10 10 110
rect 220 10 230 110
<< labels >>
rlabel metal1 s 0 0 10 120 4 VSS
port 1 nsew
<< end >>
