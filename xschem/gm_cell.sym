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
L 4 -150 -120 150 -120 {}
L 4 150 -120 150 120 {}
L 4 150 120 -150 120 {}
L 4 -150 120 -150 -120 {}
L 4 -190 -80 -150 -80 {}
L 4 -190 -40 -150 -40 {}
L 4 -190 0 -150 0 {}
L 4 -190 40 -150 40 {}
L 4 -190 80 -150 80 {}
L 4 150 -80 190 -80 {}
L 4 150 -40 190 -40 {}
L 4 150 0 190 0 {}
L 4 150 40 190 40 {}
L 4 150 80 190 80 {}
L 4 0 -160 0 -120 {}
L 4 0 120 0 160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -192.5 -82.5 -187.5 -77.5 {name=IBIAS dir=in}
B 5 -192.5 -42.5 -187.5 -37.5 {name=VF2 dir=in}
B 5 -192.5 -2.5 -187.5 2.5 {name=MID dir=in}
B 5 187.5 -82.5 192.5 -77.5 {name=VS dir=out}
B 5 187.5 -42.5 192.5 -37.5 {name=VTUNE dir=out}
B 5 -192.5 37.5 -187.5 42.5 {name=DRAIN1 dir=inout}
B 5 -192.5 77.5 -187.5 82.5 {name=DRAIN2 dir=inout}
B 5 187.5 -2.5 192.5 2.5 {name=FOLLOWER1 dir=out}
B 5 187.5 37.5 192.5 42.5 {name=FOLLOWER2 dir=out}
B 5 187.5 77.5 192.5 82.5 {name=VCM dir=out}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 155 -140 0 0 0.2 0.2 {}
T {IBIAS} -145 -85 0 0 0.2 0.2 {}
T {VF2} -145 -45 0 0 0.2 0.2 {}
T {MID} -145 -5 0 0 0.2 0.2 {}
T {DRAIN1} -145 35 0 0 0.2 0.2 {}
T {DRAIN2} -145 75 0 0 0.2 0.2 {}
T {VS} 145 -85 0 1 0.2 0.2 {}
T {VTUNE} 145 -45 0 1 0.2 0.2 {}
T {FOLLOWER1} 145 -5 0 1 0.2 0.2 {}
T {FOLLOWER2} 145 35 0 1 0.2 0.2 {}
T {VCM} 145 75 0 1 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
