magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 160 10
rect 0 110 160 120
rect 0 10 10 110
rect 150 10 160 110
<< nmos >>
rect 30 30 40 40
rect 60 30 70 40
rect 90 30 100 40
rect 120 30 130 40
rect 30 70 40 80
rect 60 70 70 80
rect 90 70 100 80
rect 120 70 130 80
<< xpolycontact >>
rect 180 20 190 30
rect 180 80 190 90
<< xpolyres >>
rect 180 30 190 80
<< metal1 >>
rect 0 0 160 10
rect 0 110 160 120
rect 0 10 10 110
rect 150 10 160 110
<< labels >>
rlabel metal1 s 0 0 10 120 4 VSS
port 1 nsew
<< end >>
