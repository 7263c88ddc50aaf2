v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The runner defines vdd, vref, vtune, ibias, cload, c_mid, c_top_output and c_top_summing in front of this
bench and supplies the netlist of ota. The coupler around the cell takes its devices and sizes from
sizing/sizes.tcl, groups capacitor and triode. The recovery devices have their gates on VREF, as with REC
low. C_TOP_* stand for the top cell's wiring on the outputs and summing nodes, which hand sizing estimates.} 0 -380 0 0 0.3 0.3 {}
N 780 400 820 400 {lab=VTUNE}
N 860 370 920 370 {lab=OUTP}
N 860 400 920 400 {lab=0}
N 860 430 920 430 {lab=SUMP}
N 1020 400 1060 400 {lab=VTUNE}
N 1100 370 1160 370 {lab=OUTN}
N 1100 400 1160 400 {lab=0}
N 1100 430 1160 430 {lab=SUMN}
N 1260 400 1300 400 {lab=VREF}
N 1340 370 1400 370 {lab=OUTP}
N 1340 400 1400 400 {lab=0}
N 1340 430 1400 430 {lab=SUMP}
N 1500 400 1540 400 {lab=VREF}
N 1580 370 1640 370 {lab=OUTP}
N 1580 400 1640 400 {lab=0}
N 1580 430 1640 430 {lab=SUMP}
N 1740 400 1780 400 {lab=VREF}
N 1820 370 1880 370 {lab=OUTN}
N 1820 400 1880 400 {lab=0}
N 1820 430 1880 430 {lab=SUMN}
N 1980 400 2020 400 {lab=VREF}
N 2060 370 2120 370 {lab=OUTN}
N 2060 400 2120 400 {lab=0}
N 2060 430 2120 430 {lab=SUMN}
C {devices/vsource.sym} 40 0 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/ammeter.sym} 200 0 0 0 {name=V_IDD savecurrent=false}
C {devices/isource.sym} 360 0 0 0 {name=I_BIAS value=\{ibias\}}
C {devices/vsource.sym} 520 0 0 0 {name=V_VREF value=\{vref\} savecurrent=false}
C {devices/vsource.sym} 680 0 0 0 {name=V_VTUNE value=\{vtune\} savecurrent=false}
C {devices/vsource.sym} 840 0 0 0 {name=V_INP value=\{vref\} savecurrent=false}
C {devices/vsource.sym} 1000 0 0 0 {name=V_INN value=\{vref\} savecurrent=false}
C {ota.sym} 1400 0 0 0 {name=XDUT}
C {devices/vsource.sym} 1800 0 0 0 {name=V_PROBE_P value="dc 0 ac \{vprobe\}" savecurrent=false}
C {devices/vsource.sym} 1960 0 0 0 {name=V_PROBE_N value="dc 0 ac \{vprobe_n\}" savecurrent=false}
C {devices/isource.sym} 2120 0 0 0 {name=I_PROBE_P value="dc 0 ac \{iprobe\}"}
C {devices/isource.sym} 2280 0 0 0 {name=I_PROBE_N value="dc 0 ac \{iprobe_n\}"}
C {devices/capa.sym} 2440 0 0 0 {name=C_LOAD_P value=\{cload\} m=1}
C {devices/capa.sym} 2600 0 0 0 {name=C_LOAD_N value=\{cload\} m=1}
C {devices/capa.sym} 2760 0 0 0 {name=C_MID value=\{c_mid\} m=1}
C {devices/capa.sym} 2920 0 0 0 {name=C_TOP_OUTP value=\{c_top_output\} m=1}
C {devices/capa.sym} 3080 0 0 0 {name=C_TOP_OUTN value=\{c_top_output\} m=1}
C {devices/capa.sym} 3240 0 0 0 {name=C_TOP_SUMP value=\{c_top_summing\} m=1}
C {devices/capa.sym} 3400 0 0 0 {name=C_TOP_SUMN value=\{c_top_summing\} m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 400 0 0 {name=CINP[3:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=CINN[3:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 400 0 0 {name=CFP[3:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=CFN[3:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=M1P[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M1N[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 400 0 0 {name=MRECOVERY1P[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MRECOVERY2P[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MRECOVERY1N[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 400 0 0 {name=MRECOVERY2N[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/code.sym} 40 700 0 0 {name=CONTROL only_toplevel=false value=".param vprobe=0 iprobe=0 vprobe_n=0 iprobe_n=0
* The outputs and summing nodes start at VREF, since a mismatch sample can otherwise leave the
* operating point on a state outside the rails.
.nodeset v(outp)=\{vref\} v(outn)=\{vref\} v(otap)=\{vref\} v(otan)=\{vref\} v(sump)=\{vref\} v(sumn)=\{vref\} v(mid)=\{vref\}
.csparam vref = vref
.control
set num_threads=1
op
let common = 1000*((v(outp)+v(outn))/2 - vref)
let offset = 1000*(v(outp)-v(outn))
let supply = 1e6*i(v_idd)
echo output_cm_mv = $&common
echo offset_mv = $&offset
echo idd_ua = $&supply
* Differential injection by voltage and by current, for the loop gain.
alterparam vprobe = 1
alterparam vprobe_n = -1
reset
ac dec 40 10 10g
alterparam vprobe = 0
alterparam vprobe_n = 0
alterparam iprobe = 1
alterparam iprobe_n = -1
reset
ac dec 40 10 10g
let beta = -(ac1.v(sumn)-ac1.v(sump))/(ac1.v(outp)-ac1.v(outn))
let tv = -(ac1.v(otap)-ac1.v(otan))/(ac1.v(outp)-ac1.v(outn))
let half = (ac2.i(v_probe_p)-ac2.i(v_probe_n))/2
let ti = -(1 + half)/half
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = loop/beta
let gain_db = db(gain)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0
meas ac crossover when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + crossover_phase
echo dc_gain_db = $&dc_gain_db
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
.endc"}
C {devices/lab_pin.sym} 40 -30 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 40 30 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=p3 sig_type=std_logic lab=VDD_DUT}
C {devices/lab_pin.sym} 360 -30 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 30 0 0 {name=p5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 520 -30 0 0 {name=p6 sig_type=std_logic lab=VREF}
C {devices/gnd.sym} 520 30 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 680 -30 0 0 {name=p7 sig_type=std_logic lab=VTUNE}
C {devices/gnd.sym} 680 30 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 840 -30 0 0 {name=p8 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 840 30 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=p9 sig_type=std_logic lab=INN}
C {devices/gnd.sym} 1000 30 0 0 {name=l5 lab=0}
C {devices/lab_pin.sym} 1250 -60 0 0 {name=p10 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1250 -20 0 0 {name=p11 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1250 20 0 0 {name=p12 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1250 60 0 0 {name=p13 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1550 -40 0 1 {name=p14 sig_type=std_logic lab=OTAP}
C {devices/lab_pin.sym} 1550 0 0 1 {name=p15 sig_type=std_logic lab=OTAN}
C {devices/lab_pin.sym} 1550 40 0 1 {name=p16 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1400 -140 0 0 {name=p17 sig_type=std_logic lab=VDD_DUT}
C {devices/gnd.sym} 1400 140 0 0 {name=l6 lab=0}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=p18 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1800 30 0 0 {name=p19 sig_type=std_logic lab=OTAP}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=p20 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1960 30 0 0 {name=p21 sig_type=std_logic lab=OTAN}
C {devices/gnd.sym} 2120 -30 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} 2120 30 0 0 {name=p22 sig_type=std_logic lab=OTAP}
C {devices/gnd.sym} 2280 -30 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} 2280 30 0 0 {name=p23 sig_type=std_logic lab=OTAN}
C {devices/lab_pin.sym} 2440 -30 0 0 {name=p24 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 2440 30 0 0 {name=l9 lab=0}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=p25 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 2600 30 0 0 {name=l10 lab=0}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=p26 sig_type=std_logic lab=MID}
C {devices/gnd.sym} 2760 30 0 0 {name=l11 lab=0}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=p53 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 2920 30 0 0 {name=l18 lab=0}
C {devices/lab_pin.sym} 3080 -30 0 0 {name=p54 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 3080 30 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=p55 sig_type=std_logic lab=SUMP}
C {devices/gnd.sym} 3240 30 0 0 {name=l20 lab=0}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=p56 sig_type=std_logic lab=SUMN}
C {devices/gnd.sym} 3400 30 0 0 {name=l21 lab=0}
C {devices/lab_pin.sym} 40 370 0 0 {name=p27 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 40 430 0 0 {name=p28 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 240 370 0 0 {name=p29 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 240 430 0 0 {name=p30 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 370 0 0 {name=p31 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 440 430 0 0 {name=p32 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 640 370 0 0 {name=p33 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 640 430 0 0 {name=p34 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 400 0 0 {name=p35 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 920 370 0 1 {name=p36 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 920 400 0 0 {name=l12 lab=0}
C {devices/lab_pin.sym} 920 430 0 1 {name=p37 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1020 400 0 0 {name=p38 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1160 370 0 1 {name=p39 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 1160 400 0 0 {name=l13 lab=0}
C {devices/lab_pin.sym} 1160 430 0 1 {name=p40 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1260 400 0 0 {name=p41 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1400 370 0 1 {name=p42 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 1400 400 0 0 {name=l14 lab=0}
C {devices/lab_pin.sym} 1400 430 0 1 {name=p43 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1500 400 0 0 {name=p44 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1640 370 0 1 {name=p45 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 1640 400 0 0 {name=l15 lab=0}
C {devices/lab_pin.sym} 1640 430 0 1 {name=p46 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1740 400 0 0 {name=p47 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1880 370 0 1 {name=p48 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 1880 400 0 0 {name=l16 lab=0}
C {devices/lab_pin.sym} 1880 430 0 1 {name=p49 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1980 400 0 0 {name=p50 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2120 370 0 1 {name=p51 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 2120 400 0 0 {name=l17 lab=0}
C {devices/lab_pin.sym} 2120 430 0 1 {name=p52 sig_type=std_logic lab=SUMN}
