v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -100 110 -100 {}
L 4 110 -100 110 100 {}
L 4 110 100 -110 100 {}
L 4 -110 100 -110 -100 {}
L 4 -150 -60 -110 -60 {}
L 4 -150 -20 -110 -20 {}
L 4 110 -40 150 -40 {}
L 4 110 0 150 0 {}
L 4 110 40 150 40 {}
L 4 -150 20 -110 20 {}
L 4 -150 60 -110 60 {}
L 4 0 -140 0 -100 {}
L 4 0 100 0 140 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=INP dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=INN dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=OUTP dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=OUTN dir=out}
B 5 147.5 37.5 152.5 42.5 {name=MID dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=VREF dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=IBIAS dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 115 -120 0 0 0.2 0.2 {}
T {INP} -105 -65 0 0 0.2 0.2 {}
T {INN} -105 -25 0 0 0.2 0.2 {}
T {OUTP} 105 -45 0 1 0.2 0.2 {}
T {OUTN} 105 -5 0 1 0.2 0.2 {}
T {MID} 105 35 0 1 0.2 0.2 {}
T {VREF} -105 15 0 0 0.2 0.2 {}
T {IBIAS} -105 55 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
