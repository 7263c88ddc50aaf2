magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 250 10
rect 0 150 250 160
rect 0 10 10 150
rect 240 10 250 150
<< mimcap >>
rect 30 120 40 130
rect 60 120 70 130
rect 90 120 100 130
rect 120 120 130 130
rect 30 90 40 100
rect 60 90 70 100
rect 90 90 100 100
rect 120 90 130 100
rect 30 60 40 70
rect 60 60 70 70
rect 90 60 100 70
rect 120 60 130 70
rect 30 30 40 40
rect 60 30 70 40
rect 90 30 100 40
rect 120 30 130 40
rect 180 60 190 70
rect 210 60 220 70
<< metal1 >>
rect 0 0 250 10
rect 0 150 250 160
rect 0 10 10 150
rect 240 10 250 150
<< labels >>
rlabel metal1 s 0 0 10 160 4 VSS
port 1 nsew
<< end >>
