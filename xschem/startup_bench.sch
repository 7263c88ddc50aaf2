v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up bench} -1100 -860 0 0 0.6 0.6 {}
T {The OTA bench's network from a supply ramp of 0 V to VDD in ramp, with no initial condition and no nodeset.
The runner defines vdd, ramp, vref, vtune, ibias, cload, c_mid, c_top_output and c_top_summing in front of this
bench and supplies the netlist of ota. VREF, VTUNE and the inputs' bias ramp with VDD. IBIAS comes from a PMOS
mirror of two source units, MFD and MFO, whose reference I_REF ramps with VDD, and MFO can pull the pin to VDD.} -1100 -790 0 0 0.3 0.3 {}
N 0 -190 0 -160 {}
N 0 -160 0 -140 {}
N 0 -280 0 -250 {}
N 0 140 0 180 {}
N -190 20 -150 20 {}
N -190 60 -150 60 {}
N -260 -20 -150 -20 {}
N -260 -520 -260 -300 {}
N -260 -300 -260 -20 {}
N -220 -60 -150 -60 {}
N -220 -60 -220 300 {}
N -220 300 -220 520 {}
N -560 -520 -500 -520 {}
N -500 -520 -360 -520 {}
N -360 -520 -260 -520 {}
N -260 -520 -100 -520 {}
N -100 -520 60 -520 {}
N 60 -520 260 -520 {}
N 260 -520 460 -520 {}
N -100 -380 60 -380 {}
N 60 -380 260 -380 {}
N 260 -380 460 -380 {}
N 460 -380 500 -380 {}
N 500 -380 600 -380 {}
N 600 -380 700 -380 {}
N -100 -520 -100 -480 {}
N -100 -420 -100 -380 {}
N 60 -520 60 -480 {}
N 60 -420 60 -380 {}
N 100 -450 140 -450 {}
N 20 -450 60 -450 {}
N 260 -520 260 -480 {}
N 260 -420 260 -380 {}
N 300 -450 340 -450 {}
N 220 -450 260 -450 {}
N 460 -520 460 -480 {}
N 460 -420 460 -380 {}
N 500 -450 540 -450 {}
N 420 -450 460 -450 {}
N -360 -520 -360 -480 {}
N -500 -520 -500 -480 {}
N -500 -420 -500 -380 {}
N -500 -380 -500 -350 {}
N 600 -380 600 -350 {}
N 700 -380 700 -350 {}
N -560 520 -500 520 {}
N -500 520 -360 520 {}
N -360 520 -220 520 {}
N -220 520 -100 520 {}
N -100 520 60 520 {}
N 60 520 260 520 {}
N 260 520 460 520 {}
N -100 380 60 380 {}
N 60 380 260 380 {}
N 260 380 460 380 {}
N 460 380 540 380 {}
N 540 380 600 380 {}
N 600 380 700 380 {}
N -100 480 -100 520 {}
N -100 380 -100 420 {}
N 60 480 60 520 {}
N 60 380 60 420 {}
N -20 450 20 450 {}
N 60 450 100 450 {}
N 260 480 260 520 {}
N 260 380 260 420 {}
N 180 450 220 450 {}
N 260 450 300 450 {}
N 460 480 460 520 {}
N 460 380 460 420 {}
N 380 450 420 450 {}
N 460 450 500 450 {}
N -360 520 -360 560 {}
N -500 480 -500 520 {}
N -500 380 -500 420 {}
N -640 380 -640 390 {}
N -640 380 -500 380 {}
N 600 380 600 410 {}
N 700 380 700 410 {}
N 150 -40 200 -40 {}
N 200 -40 220 -40 {}
N 220 -40 270 -40 {}
N 270 -40 330 -40 {}
N 330 -40 500 -40 {}
N 500 -380 500 -40 {}
N 150 0 190 0 {}
N 190 0 220 0 {}
N 220 0 270 0 {}
N 270 0 330 0 {}
N 330 0 540 0 {}
N 540 0 540 380 {}
N 150 40 180 40 {}
N 180 40 180 200 {}
N 180 200 300 200 {}
N 300 200 400 200 {}
N -1100 -60 -1100 -30 {}
N -950 -60 -950 -30 {}
N -800 -60 -800 -30 {}
N -650 -180 -650 -220 {}
N -490 -180 -490 -220 {}
N -650 -220 -490 -220 {}
N -650 -120 -650 -100 {}
N -650 -100 -650 -60 {}
N -650 -60 -650 -30 {}
N -610 -150 -570 -150 {}
N -570 -150 -530 -150 {}
N -570 -150 -570 -100 {}
N -570 -100 -650 -100 {}
N -650 -150 -690 -150 {}
N -490 -150 -450 -150 {}
N -490 -120 -490 -60 {}
C {devices/vsource.sym} -1100 0 0 0 {name=VDD value="pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {devices/ammeter.sym} 0 -220 0 0 {name=V_IDD savecurrent=false}
C {devices/vsource.sym} -950 0 0 0 {name=V_VREF value="pwl(0 0 \{ramp\} \{vref\})" savecurrent=false}
C {devices/vsource.sym} -800 0 0 0 {name=V_VTUNE value="pwl(0 0 \{ramp\} \{vtune\})" savecurrent=false}
C {devices/vsource.sym} -500 -320 0 0 {name=V_INP value="pwl(0 0 \{ramp\} \{vref\})" savecurrent=false}
C {devices/vsource.sym} -640 420 0 0 {name=V_INN value="pwl(0 0 \{ramp\} \{vref\})" savecurrent=false}
C {ota.sym} 0 0 0 0 {name=XDUT}
C {devices/capa.sym} 600 -320 0 0 {name=C_LOAD_P value=\{cload\} m=1}
C {devices/capa.sym} 600 440 0 0 {name=C_LOAD_N value=\{cload\} m=1}
C {devices/capa.sym} 400 230 0 0 {name=C_MID value=\{c_mid\} m=1}
C {devices/capa.sym} 700 -320 0 0 {name=C_TOP_OUTP value=\{c_top_output\} m=1}
C {devices/capa.sym} 700 440 0 0 {name=C_TOP_OUTN value=\{c_top_output\} m=1}
C {devices/capa.sym} -360 -450 0 0 {name=C_TOP_SUMP value=\{c_top_summing\} m=1}
C {devices/capa.sym} -360 590 0 0 {name=C_TOP_SUMN value=\{c_top_summing\} m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -450 0 0 {name=CINP[3:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 450 2 0 {name=CINN[3:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -450 0 0 {name=CFP[3:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 450 2 0 {name=CFN[3:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 80 -450 2 0 {name=M1P[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 40 450 0 0 {name=M1N[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 280 -450 2 0 {name=MRECOVERY1P[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -450 2 0 {name=MRECOVERY2P[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 450 0 0 {name=MRECOVERY1N[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 450 0 0 {name=MRECOVERY2N[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -160 0 1 {name=n1 sig_type=std_logic lab=VDD_DUT}
C {devices/lab_pin.sym} 0 -280 0 1 {name=n2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -190 20 0 0 {name=n3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -190 60 0 0 {name=n4 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -260 -300 0 0 {name=n5 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} -220 300 0 1 {name=n6 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 140 -450 0 1 {name=n7 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 340 -450 0 1 {name=n8 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 540 -450 0 1 {name=n9 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -500 -380 0 0 {name=n10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -100 -520 0 1 {name=n11 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 700 -380 0 1 {name=n12 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 450 0 0 {name=n13 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 180 450 0 0 {name=n14 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 450 0 0 {name=n15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -500 380 0 0 {name=n16 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -100 520 0 1 {name=n17 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 700 380 0 1 {name=n18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 300 200 0 1 {name=n22 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -1100 -60 0 1 {name=n23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -950 -60 0 1 {name=n24 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -800 -60 0 1 {name=n25 sig_type=std_logic lab=VTUNE}
C {devices/gnd.sym} 0 180 0 0 {name=g1 lab=0}
C {devices/gnd.sym} 20 -450 0 0 {name=g2 lab=0}
C {devices/gnd.sym} 220 -450 0 0 {name=g3 lab=0}
C {devices/gnd.sym} 420 -450 0 0 {name=g4 lab=0}
C {devices/gnd.sym} -360 -420 0 0 {name=g5 lab=0}
C {devices/gnd.sym} -500 -290 0 0 {name=g6 lab=0}
C {devices/gnd.sym} 600 -290 0 0 {name=g7 lab=0}
C {devices/gnd.sym} 700 -290 0 0 {name=g8 lab=0}
C {devices/gnd.sym} 100 450 0 0 {name=g9 lab=0}
C {devices/gnd.sym} 300 450 0 0 {name=g10 lab=0}
C {devices/gnd.sym} 500 450 0 0 {name=g11 lab=0}
C {devices/gnd.sym} -360 620 0 0 {name=g12 lab=0}
C {devices/gnd.sym} -640 450 0 0 {name=g13 lab=0}
C {devices/gnd.sym} 600 470 0 0 {name=g14 lab=0}
C {devices/gnd.sym} 700 470 0 0 {name=g15 lab=0}
C {devices/gnd.sym} 400 260 0 0 {name=g17 lab=0}
C {devices/gnd.sym} -1100 30 0 0 {name=g18 lab=0}
C {devices/gnd.sym} -950 30 0 0 {name=g19 lab=0}
C {devices/gnd.sym} -800 30 0 0 {name=g20 lab=0}
C {devices/isource.sym} -650 0 0 0 {name=I_REF value="pwl(0 0 \{ramp\} \{ibias\})"}
C {sky130_fd_pr/pfet_01v8.sym} -630 -150 0 1 {name=MFD
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -510 -150 0 0 {name=MFO
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/gnd.sym} -650 30 0 0 {name=g21 lab=0}
C {devices/lab_pin.sym} -650 -220 0 0 {name=n28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -690 -150 0 0 {name=n29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -450 -150 0 1 {name=n30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -490 -60 0 1 {name=n31 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -650 -60 0 1 {name=n32 sig_type=std_logic lab=IREF}
C {devices/code.sym} -1100 760 0 0 {name=CONTROL only_toplevel=false value="* The figures are taken settle after the end of the ramp.
.param settle=50e-6
.csparam ramp = ramp
.csparam settle = settle
.control
set num_threads=1
let stop = ramp + settle
tran 100n $&stop
let common = 1000*((v(outp)+v(outn))/2 - v(vref))
let supply = 1e6*i(v_idd)
meas tran common_end find common at=$&stop
meas tran supply_end find supply at=$&stop
echo output_cm_mv = $&common_end
echo idd_ua = $&supply_end
.endc"}
