magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 400 10
rect 0 100 400 110
rect 0 10 10 100
rect 390 10 400 100
<< nmos >>
rect 75 50 85 60
rect 95 50 105 60
rect 115 50 125 60
rect 135 50 145 60
rect 155 50 165 60
rect 175 50 185 60
rect 215 50 225 60
rect 235 50 245 60
rect 255 50 265 60
rect 275 50 285 60
rect 295 50 305 60
rect 315 50 325 60
<< metal1 >>
rect 0 0 400 10
rect 0 100 400 110
rect 0 10 10 100
rect 390 10 400 100
<< labels >>
rlabel metal1 s 0 0 10 120 4 VSS
port 1 nsew
<< end >>
