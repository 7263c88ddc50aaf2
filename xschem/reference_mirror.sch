v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference_mirror} -700 -700 0 0 0.8 0.8 {}
T {Cascoded mirrors from IREF: N*I_R and I_R sunk from below, sourced from above; MN_FEED feeds the PMOS diode, MN_BIAS and MP_BN the cascode gates.} -700 -620 0 0 0.4 0.4 {}
T {Device sizes come from sizing/sizes.tcl, group mirror; each array width is typed, and tests/schematic.test holds it to the sizes source.} -700 -590 0 0 0.3 0.3 {}
T {NMOS mirror} 460 240 0 0 0.4 0.4 {}
T {PMOS mirror} 460 -470 0 0 0.4 0.4 {}
N -400 -500 -280 -500 {}
N -280 -500 220 -500 {}
N 220 -500 420 -500 {}
N 420 -500 620 -500 {}
N 620 -500 1020 -500 {}
N 1020 -500 1400 -500 {}
N -400 300 -280 300 {}
N -280 300 20 300 {}
N 20 300 220 300 {}
N 220 300 420 300 {}
N 420 300 820 300 {}
N 820 300 1220 300 {}
N 1220 300 1400 300 {}
N 20 230 20 300 {}
N 20 200 60 200 {}
N -20 160 -20 200 {}
N 20 110 20 140 {}
N 20 140 20 170 {}
N 20 80 60 80 {}
N -20 40 -20 80 {}
N 220 230 220 300 {}
N 220 200 260 200 {}
N 180 160 180 200 {}
N 420 230 420 300 {}
N 420 200 460 200 {}
N 380 160 380 200 {}
N 420 110 420 140 {}
N 420 140 420 170 {}
N 420 80 460 80 {}
N 380 40 380 80 {}
N 820 230 820 300 {}
N 820 200 860 200 {}
N 780 160 780 200 {}
N 820 110 820 140 {}
N 820 140 820 170 {}
N 820 80 860 80 {}
N 780 40 780 80 {}
N 1220 230 1220 300 {}
N 1220 200 1260 200 {}
N 1180 160 1180 200 {}
N 1220 110 1220 140 {}
N 1220 140 1220 170 {}
N 1220 80 1260 80 {}
N 1180 40 1180 80 {}
N -60 160 -20 160 {}
N -20 160 180 160 {}
N 180 160 380 160 {}
N 380 160 780 160 {}
N 780 160 1180 160 {}
N -20 40 380 40 {}
N 380 40 780 40 {}
N 780 40 1180 40 {}
N 20 -40 20 0 {}
N 20 0 20 50 {}
N -60 0 20 0 {}
N -60 0 -60 160 {}
N -280 230 -280 300 {}
N -280 200 -240 200 {}
N -320 140 -320 200 {}
N -320 140 -280 140 {}
N -280 -500 -280 -430 {}
N -280 -400 -240 -400 {}
N -360 -400 -320 -400 {}
N -280 -370 -280 -100 {}
N -280 -100 -280 40 {}
N -280 40 -280 140 {}
N -280 140 -280 170 {}
N -280 40 -20 40 {}
N 220 -500 220 -430 {}
N 220 -400 260 -400 {}
N 180 -400 180 -330 {}
N 180 -330 220 -330 {}
N 220 -370 220 -330 {}
N 220 -330 220 -240 {}
N 220 -240 220 -100 {}
N 220 -100 220 170 {}
N 420 -500 420 -430 {}
N 420 -400 460 -400 {}
N 420 -370 420 -340 {}
N 420 -340 420 -310 {}
N 420 -280 460 -280 {}
N 380 -280 380 -240 {}
N 620 -500 620 -430 {}
N 620 -400 660 -400 {}
N 1020 -500 1020 -430 {}
N 1020 -400 1060 -400 {}
N 1020 -370 1020 -340 {}
N 1020 -340 1020 -310 {}
N 1020 -280 1060 -280 {}
N 980 -280 980 -240 {}
N 380 -400 380 -360 {}
N 580 -400 580 -360 {}
N 980 -400 980 -360 {}
N 340 -360 380 -360 {}
N 380 -360 580 -360 {}
N 580 -360 980 -360 {}
N 220 -240 380 -240 {}
N 380 -240 980 -240 {}
N 420 -250 420 -200 {}
N 420 -200 420 -100 {}
N 420 -100 420 50 {}
N 340 -200 420 -200 {}
N 340 -360 340 -200 {}
N 620 -370 620 -80 {}
N 1020 -250 1020 -80 {}
N 820 -20 820 50 {}
N 1220 -20 1220 50 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNC_IN[9:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_IN[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MNC_IR[9:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN_IR[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MNC_NIR[1:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN_NIR[1:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP_IN[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=MPC_IN[9:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MNC_FEED[9:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN_FEED[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP_IR[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP_NIR[1:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -280 0 0 {name=MPC_NIR[1:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPB[1:0]
L="tcleval([sizes::value mirror bias_l])"
W="tcleval([sizes::value mirror bias_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN_BIAS[3:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MP_BN[3:0]
L="tcleval([sizes::value mirror bias_l])"
W="tcleval([sizes::value mirror bias_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MNB[1:0]
L="tcleval([sizes::value mirror bias_l])"
W="tcleval([sizes::value mirror bias_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} -700 -400 0 0 {name=pIREF lab=IREF}
C {devices/iopin.sym} -700 -340 0 0 {name=pSOURCE_IR lab=SOURCE_IR}
C {devices/iopin.sym} -700 -280 0 0 {name=pSINK_IR lab=SINK_IR}
C {devices/iopin.sym} -700 -220 0 0 {name=pSOURCE_NIR lab=SOURCE_NIR}
C {devices/iopin.sym} -700 -160 0 0 {name=pSINK_NIR lab=SINK_NIR}
C {devices/iopin.sym} -700 -100 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -700 -40 0 0 {name=pVSS lab=VSS}
C {devices/lab_pin.sym} -400 -500 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 260 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 140 0 1 {name=l9 sig_type=std_logic lab=XFEED}
C {devices/lab_pin.sym} 860 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 80 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 140 0 1 {name=l12 sig_type=std_logic lab=XIR}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l15 sig_type=std_logic lab=XNIR}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l16 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -240 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 -400 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 -400 0 0 {name=l19 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l20 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l22 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -280 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l25 sig_type=std_logic lab=XPIN}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -280 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l29 sig_type=std_logic lab=XPNIR}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l30 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l31 sig_type=std_logic lab=SOURCE_IR}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l32 sig_type=std_logic lab=SOURCE_NIR}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l33 sig_type=std_logic lab=SINK_IR}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l34 sig_type=std_logic lab=SINK_NIR}
