magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -5 75 185 145
<< psubdiff >>
rect 0 0 180 10
rect 0 50 180 60
rect 0 10 10 50
rect 170 10 180 50
<< nmos >>
rect 20 25 30 35
rect 45 25 55 35
rect 70 25 80 35
rect 95 25 105 35
rect 120 25 130 35
rect 145 25 155 35
<< pmos >>
rect 20 105 30 115
rect 45 105 55 115
rect 70 105 80 115
rect 95 105 105 115
rect 120 105 130 115
rect 145 105 155 115
<< nsubdiff >>
rect 0 80 180 90
rect 0 130 180 140
rect 0 90 10 130
rect 170 90 180 130
<< metal1 >>
rect 0 0 180 10
rect 0 50 180 60
rect 0 10 10 50
rect 170 10 180 50
rect 0 80 180 90
rect 0 130 180 140
rect 0 90 10 130
rect 170 90 180 130
<< labels >>
rlabel metal1 s 0 0 10 60 4 VSS
port 1 nsew
rlabel metal1 s 0 80 10 140 4 VDD
port 2 nsew
<< end >>
