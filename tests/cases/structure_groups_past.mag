magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 200 10
rect 0 90 200 100
rect 0 10 10 90
rect 190 10 200 90
<< nmos >>
rect 20 60 30 70
rect 50 60 60 70
rect 80 60 90 70
rect 110 60 120 70
rect 140 60 150 70
rect 170 60 180 70
rect 15 25 35 35
rect 50 25 70 35
rect 75 25 95 35
rect 105 25 125 35
rect 135 25 155 35
rect 165 25 185 35
<< metal1 >>
rect 0 0 200 10
rect 0 90 200 100
rect 0 10 10 90
rect 190 10 200 90
<< labels >>
rlabel metal1 s 0 0 10 100 4 VSS
port 1 nsew
<< end >>
