magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 100 10
rect 0 60 100 70
rect 0 10 10 60
rect 90 10 100 60
<< mimcap >>
rect 30 30 40 40
rect 60 30 70 40
<< metal1 >>
rect 0 0 100 10
rect 0 60 100 70
rect 0 10 10 60
rect 90 10 100 60
<< labels >>
rlabel metal1 s 0 0 10 70 4 VSS
port 1 nsew
<< end >>
