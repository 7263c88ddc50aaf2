magic
tech sky130A
magscale 1 2
timestamp 0
<< mimcap >>
rect 30 30 40 40
rect 60 30 70 40
<< end >>
