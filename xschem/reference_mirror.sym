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
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 80 {}
L 4 110 80 -110 80 {}
L 4 -110 80 -110 -80 {}
L 4 -150 -40 -110 -40 {}
L 4 110 -60 150 -60 {}
L 4 110 -20 150 -20 {}
L 4 110 20 150 20 {}
L 4 110 60 150 60 {}
L 4 0 -120 0 -80 {}
L 4 0 80 0 120 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=IREF dir=in}
B 5 147.5 -62.5 152.5 -57.5 {name=SOURCE_IR dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=SINK_IR dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=SOURCE_NIR dir=inout}
B 5 147.5 57.5 152.5 62.5 {name=SINK_NIR dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
T {IREF} -105 -45 0 0 0.2 0.2 {}
T {SOURCE_IR} 105 -65 0 1 0.2 0.2 {}
T {SINK_IR} 105 -25 0 1 0.2 0.2 {}
T {SOURCE_NIR} 105 15 0 1 0.2 0.2 {}
T {SINK_NIR} 105 55 0 1 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
