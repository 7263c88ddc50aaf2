v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference_mirror} -340 -420 0 0 0.6 0.6 {}
T {Device sizes come from sizing/sizes.tcl, group mirror. xschem takes instance names without Tcl, so each
array width is typed, and tests/schematic.test holds it equal to the unit count of the sizes source.} -340 380 0 0 0.3 0.3 {}
N 60 100 120 100 {lab=VSS}
N -20 100 20 100 {lab=VCN}
N 60 260 120 260 {lab=VSS}
N -20 260 20 260 {lab=IREF}
N 60 70 120 70 {lab=IREF}
N 60 130 60 230 {lab=XIN}
N 60 180 120 180 {lab=XIN}
N 60 290 120 290 {lab=VSS}
N 400 100 460 100 {lab=VSS}
N 320 100 360 100 {lab=VCN}
N 400 260 460 260 {lab=VSS}
N 320 260 360 260 {lab=IREF}
N 400 70 460 70 {lab=SINK_IR}
N 400 130 400 230 {lab=XIR}
N 400 180 460 180 {lab=XIR}
N 400 290 460 290 {lab=VSS}
N 740 100 800 100 {lab=VSS}
N 660 100 700 100 {lab=VCN}
N 740 260 800 260 {lab=VSS}
N 660 260 700 260 {lab=IREF}
N 740 70 800 70 {lab=SINK_NIR}
N 740 130 740 230 {lab=XNIR}
N 740 180 800 180 {lab=XNIR}
N 740 290 800 290 {lab=VSS}
N 1080 -260 1140 -260 {lab=VDD}
N 1000 -260 1040 -260 {lab=VGP}
N 1080 -100 1140 -100 {lab=VDD}
N 1000 -100 1040 -100 {lab=VCP}
N 1080 100 1140 100 {lab=VSS}
N 1000 100 1040 100 {lab=VCN}
N 1080 260 1140 260 {lab=VSS}
N 1000 260 1040 260 {lab=IREF}
N 1080 -290 1140 -290 {lab=VDD}
N 1080 -230 1080 -130 {lab=XPIN}
N 1080 -180 1140 -180 {lab=XPIN}
N 1080 -70 1080 70 {lab=VGP}
N 1080 0 1140 0 {lab=VGP}
N 1080 130 1080 230 {lab=XFEED}
N 1080 180 1140 180 {lab=XFEED}
N 1080 290 1140 290 {lab=VSS}
N 1420 -260 1480 -260 {lab=VDD}
N 1340 -260 1380 -260 {lab=VGP}
N 1420 -290 1480 -290 {lab=VDD}
N 1420 -230 1480 -230 {lab=SOURCE_IR}
N 1760 -260 1820 -260 {lab=VDD}
N 1680 -260 1720 -260 {lab=VGP}
N 1760 -100 1820 -100 {lab=VDD}
N 1680 -100 1720 -100 {lab=VCP}
N 1760 -290 1820 -290 {lab=VDD}
N 1760 -230 1760 -130 {lab=XPNIR}
N 1760 -180 1820 -180 {lab=XPNIR}
N 1760 -70 1820 -70 {lab=SOURCE_NIR}
N 2100 -260 2160 -260 {lab=VDD}
N 2020 -260 2060 -260 {lab=VCP}
N 2100 260 2160 260 {lab=VSS}
N 2020 260 2060 260 {lab=IREF}
N 2100 -290 2160 -290 {lab=VDD}
N 2100 -230 2100 230 {lab=VCP}
N 2100 0 2160 0 {lab=VCP}
N 2100 290 2160 290 {lab=VSS}
N 2440 -260 2500 -260 {lab=VDD}
N 2360 -260 2400 -260 {lab=VCP}
N 2440 260 2500 260 {lab=VSS}
N 2360 260 2400 260 {lab=VCN}
N 2440 -290 2500 -290 {lab=VDD}
N 2440 -230 2440 230 {lab=VCN}
N 2440 0 2500 0 {lab=VCN}
N 2440 290 2500 290 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 100 0 0 {name=MNC_IN[9:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 40 260 0 0 {name=MN_IN[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=MNC_IR[9:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 260 0 0 {name=MN_IR[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MNC_NIR[1:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MN_NIR[1:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -260 0 0 {name=MP_IN[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=MPC_IN[9:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MNC_FEED[9:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1060 260 0 0 {name=MN_FEED[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -260 0 0 {name=MP_IR[9:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -260 0 0 {name=MP_NIR[1:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -100 0 0 {name=MPC_NIR[1:0]
L="tcleval([sizes::value mirror cascode_l])"
W="tcleval([sizes::value mirror cascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -260 0 0 {name=MPB[1:0]
L="tcleval([sizes::value mirror bias_l])"
W="tcleval([sizes::value mirror bias_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 260 0 0 {name=MN_BIAS[3:0]
L="tcleval([sizes::value mirror l])"
W="tcleval([sizes::value mirror w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -260 0 0 {name=MP_BN[3:0]
L="tcleval([sizes::value mirror bias_l])"
W="tcleval([sizes::value mirror bias_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2420 260 0 0 {name=MNB[1:0]
L="tcleval([sizes::value mirror bias_l])"
W="tcleval([sizes::value mirror bias_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} -280 -120 0 0 {name=pIREF lab=IREF}
C {devices/iopin.sym} -320 -80 0 0 {name=pSOURCE_IR lab=SOURCE_IR}
C {devices/iopin.sym} -320 -40 0 0 {name=pSINK_IR lab=SINK_IR}
C {devices/iopin.sym} -320 0 0 0 {name=pSOURCE_NIR lab=SOURCE_NIR}
C {devices/iopin.sym} -320 40 0 0 {name=pSINK_NIR lab=SINK_NIR}
C {devices/iopin.sym} -320 80 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -320 120 0 0 {name=pVSS lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=p1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=p2 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 120 260 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=p4 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 70 0 1 {name=p5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 180 0 1 {name=p6 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 120 290 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 100 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=p9 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 460 260 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=p11 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 460 70 0 1 {name=p12 sig_type=std_logic lab=SINK_IR}
C {devices/lab_pin.sym} 460 180 0 1 {name=p13 sig_type=std_logic lab=XIR}
C {devices/lab_pin.sym} 460 290 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 100 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 100 0 0 {name=p16 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 800 260 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 260 0 0 {name=p18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 800 70 0 1 {name=p19 sig_type=std_logic lab=SINK_NIR}
C {devices/lab_pin.sym} 800 180 0 1 {name=p20 sig_type=std_logic lab=XNIR}
C {devices/lab_pin.sym} 800 290 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -260 0 1 {name=p22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -260 0 0 {name=p23 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=p25 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1140 100 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 100 0 0 {name=p27 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1140 260 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 260 0 0 {name=p29 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1140 -290 0 1 {name=p30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -180 0 1 {name=p31 sig_type=std_logic lab=XPIN}
C {devices/lab_pin.sym} 1140 0 0 1 {name=p32 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1140 180 0 1 {name=p33 sig_type=std_logic lab=XFEED}
C {devices/lab_pin.sym} 1140 290 0 1 {name=p34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -260 0 0 {name=p36 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1480 -290 0 1 {name=p37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=p38 sig_type=std_logic lab=SOURCE_IR}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=p39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -260 0 0 {name=p40 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=p42 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 -290 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=p44 sig_type=std_logic lab=XPNIR}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=p45 sig_type=std_logic lab=SOURCE_NIR}
C {devices/lab_pin.sym} 2160 -260 0 1 {name=p46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -260 0 0 {name=p47 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2160 260 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 260 0 0 {name=p49 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2160 -290 0 1 {name=p50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 0 0 1 {name=p51 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2160 290 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 -260 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 -260 0 0 {name=p54 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2500 260 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 260 0 0 {name=p56 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2500 -290 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 0 0 1 {name=p58 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2500 290 0 1 {name=p59 sig_type=std_logic lab=VSS}
