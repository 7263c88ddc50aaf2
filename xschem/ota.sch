v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA} -2300 -900 0 0 0.8 0.8 {}
T {Folded cascode with a PMOS input pair, gain-boosted NMOS cascodes and a CMFB that steers twelve of the sixteen sink units.} -2300 -800 0 0 0.4 0.4 {}
T {I is the unit current that IBIAS sets. Pair 10 I a side, loads 6 I, sinks 16 I, booster tails 2 I, CMFB tail 8 I.} -2300 -770 0 0 0.4 0.4 {}
T {Device sizes come from sizing/sizes.tcl; each array width is typed, and tests/schematic.test holds it to the sizes source.} -2300 -740 0 0 0.3 0.3 {}
T {P half} -700 -660 0 0 0.5 0.5 {}
T {N half} 560 -660 0 0 0.5 0.5 {}
T {booster} -1000 -660 0 0 0.4 0.4 {}
T {booster} 900 -660 0 0 0.4 0.4 {}
T {bias} -1900 -660 0 0 0.5 0.5 {}
T {start-up} -1160 -660 0 0 0.4 0.4 {}
T {CMFB} 140 -160 0 0 0.4 0.4 {}
T {averager} 1180 -340 0 0 0.4 0.4 {}
N -2000 -700 -1680 -700 {}
N -1680 -700 -1480 -700 {}
N -1480 -700 -1280 -700 {}
N -1280 -700 -1080 -700 {}
N -1080 -700 -850 -700 {}
N -850 -700 -380 -700 {}
N -380 -700 0 -700 {}
N 0 -700 380 -700 {}
N 380 -700 850 -700 {}
N 850 -700 1400 -700 {}
N -2000 300 -1880 300 {}
N -1880 300 -1680 300 {}
N -1680 300 -1480 300 {}
N -1480 300 -1280 300 {}
N -1280 300 -1080 300 {}
N -1080 300 -940 300 {}
N -940 300 -680 300 {}
N -680 300 -380 300 {}
N -380 300 -80 300 {}
N -80 300 80 300 {}
N 80 300 380 300 {}
N 380 300 680 300 {}
N 680 300 1400 300 {}
N -380 -700 -380 -650 {}
N -460 -620 -420 -620 {}
N -380 -620 -340 -620 {}
N -380 -590 -380 -560 {}
N -380 -560 -380 -550 {}
N -460 -520 -420 -520 {}
N -380 -520 -340 -520 {}
N -380 -560 -340 -560 {}
N -380 -490 -380 -410 {}
N -380 -410 -380 -330 {}
N -380 -410 -300 -410 {}
N -380 -300 -340 -300 {}
N -380 -270 -380 -240 {}
N -380 -240 -380 -200 {}
N -380 -200 -380 -130 {}
N -460 -100 -420 -100 {}
N -380 -100 -340 -100 {}
N -380 -70 -380 300 {}
N -680 -130 -380 -130 {}
N -760 -100 -720 -100 {}
N -680 -100 -640 -100 {}
N -680 -70 -680 300 {}
N -380 -240 -340 -240 {}
N 380 -700 380 -650 {}
N 420 -620 460 -620 {}
N 340 -620 380 -620 {}
N 380 -590 380 -560 {}
N 380 -560 380 -550 {}
N 420 -520 460 -520 {}
N 340 -520 380 -520 {}
N 340 -560 380 -560 {}
N 380 -490 380 -410 {}
N 380 -410 380 -330 {}
N 300 -410 380 -410 {}
N 340 -300 380 -300 {}
N 380 -270 380 -240 {}
N 380 -240 380 -200 {}
N 380 -200 380 -130 {}
N 420 -100 460 -100 {}
N 340 -100 380 -100 {}
N 380 -70 380 300 {}
N 380 -130 680 -130 {}
N 720 -100 760 -100 {}
N 640 -100 680 -100 {}
N 680 -70 680 300 {}
N 340 -240 380 -240 {}
N -850 -700 -850 -650 {}
N -930 -620 -890 -620 {}
N -740 -500 -700 -500 {}
N -1000 -500 -960 -500 {}
N -850 -590 -850 -560 {}
N -920 -560 -850 -560 {}
N -850 -560 -780 -560 {}
N -920 -560 -920 -530 {}
N -780 -560 -780 -530 {}
N -920 -500 -850 -500 {}
N -850 -500 -780 -500 {}
N -850 -560 -850 -500 {}
N -850 -620 -810 -620 {}
N -920 -470 -920 -440 {}
N -920 -440 -920 -410 {}
N -780 -470 -780 -440 {}
N -780 -440 -780 -410 {}
N -880 -380 -850 -380 {}
N -850 -380 -820 -380 {}
N -920 -440 -850 -440 {}
N -850 -440 -850 -380 {}
N -960 -380 -920 -380 {}
N -780 -380 -740 -380 {}
N -960 -350 -920 -350 {}
N -780 -350 -740 -350 {}
N 850 -700 850 -650 {}
N 890 -620 930 -620 {}
N 700 -500 740 -500 {}
N 960 -500 1000 -500 {}
N 850 -590 850 -560 {}
N 780 -560 850 -560 {}
N 850 -560 920 -560 {}
N 920 -560 920 -530 {}
N 780 -560 780 -530 {}
N 850 -500 920 -500 {}
N 780 -500 850 -500 {}
N 850 -560 850 -500 {}
N 810 -620 850 -620 {}
N 920 -470 920 -440 {}
N 920 -440 920 -410 {}
N 780 -470 780 -440 {}
N 780 -440 780 -410 {}
N 820 -380 850 -380 {}
N 850 -380 880 -380 {}
N 850 -440 920 -440 {}
N 850 -440 850 -380 {}
N 920 -380 960 -380 {}
N 740 -380 780 -380 {}
N 920 -350 960 -350 {}
N 740 -350 780 -350 {}
N -780 -440 -620 -440 {}
N -620 -440 -620 -380 {}
N -620 -380 -620 -300 {}
N -620 -300 -420 -300 {}
N 620 -440 780 -440 {}
N 620 -440 620 -380 {}
N 620 -380 620 -300 {}
N 420 -300 620 -300 {}
N 0 -700 0 -650 {}
N -80 -620 -40 -620 {}
N 0 -620 40 -620 {}
N 0 -590 0 -540 {}
N -100 -540 0 -540 {}
N 0 -540 100 -540 {}
N -100 -540 -100 -500 {}
N 100 -540 100 -500 {}
N -180 -470 -140 -470 {}
N 140 -470 180 -470 {}
N -100 -470 0 -470 {}
N 0 -470 100 -470 {}
N 0 -540 0 -470 {}
N -100 -440 -100 -200 {}
N -380 -200 -100 -200 {}
N 100 -440 100 -200 {}
N 100 -200 380 -200 {}
N 0 -200 0 -180 {}
N -80 -150 -40 -150 {}
N 0 -150 40 -150 {}
N 0 -120 0 -70 {}
N -80 -70 0 -70 {}
N 0 -70 80 -70 {}
N -80 -70 -80 -50 {}
N 80 -70 80 -50 {}
N -80 -20 0 -20 {}
N 0 -20 80 -20 {}
N 0 -70 0 -20 {}
N -160 -20 -120 -20 {}
N 120 -20 160 -20 {}
N -80 10 -80 30 {}
N -80 30 -80 50 {}
N 80 10 80 30 {}
N 80 30 80 50 {}
N -160 80 -120 80 {}
N 120 80 160 80 {}
N -80 80 -40 80 {}
N 40 80 80 80 {}
N -80 110 -80 140 {}
N -80 140 -80 160 {}
N 80 110 80 140 {}
N 80 140 80 160 {}
N -80 220 -80 300 {}
N 80 220 80 300 {}
N -80 190 -40 190 {}
N 40 190 80 190 {}
N -160 190 -120 190 {}
N 120 190 160 190 {}
N -140 30 -80 30 {}
N 80 30 140 30 {}
N 1200 -280 1200 -280 {}
N 1200 -280 1340 -280 {}
N 1200 -220 1340 -220 {}
N 1200 -80 1340 -80 {}
N 1200 -140 1340 -140 {}
N 1200 -220 1200 -140 {}
N 1340 -220 1340 -180 {}
N 1340 -180 1340 -140 {}
N 1220 -250 1260 -250 {}
N 1140 -110 1180 -110 {}
N 1340 -280 1400 -280 {}
N 1340 -80 1400 -80 {}
N 1340 -180 1400 -180 {}
N -1880 -270 -1880 -200 {}
N -1880 -200 -1880 -130 {}
N -1880 -70 -1880 300 {}
N -1880 -380 -1880 -330 {}
N -1960 -300 -1920 -300 {}
N -1960 -100 -1920 -100 {}
N -1880 -300 -1840 -300 {}
N -1880 -100 -1840 -100 {}
N -1880 -200 -1840 -200 {}
N -1680 -700 -1680 -650 {}
N -1680 -590 -1680 -570 {}
N -1680 -570 -1680 -550 {}
N -1680 -490 -1680 -420 {}
N -1680 -420 -1680 -330 {}
N -1680 -270 -1680 -200 {}
N -1680 -200 -1680 -130 {}
N -1680 -70 -1680 300 {}
N -1760 -620 -1720 -620 {}
N -1760 -520 -1720 -520 {}
N -1760 -300 -1720 -300 {}
N -1760 -100 -1720 -100 {}
N -1680 -620 -1640 -620 {}
N -1680 -520 -1640 -520 {}
N -1680 -300 -1640 -300 {}
N -1680 -100 -1640 -100 {}
N -1680 -420 -1640 -420 {}
N -1480 -700 -1480 -650 {}
N -1480 -590 -1480 -560 {}
N -1480 -560 -1480 -400 {}
N -1480 -400 -1480 -130 {}
N -1480 -70 -1480 300 {}
N -1520 -620 -1520 -560 {}
N -1520 -560 -1480 -560 {}
N -1480 -620 -1440 -620 {}
N -1480 -100 -1440 -100 {}
N -1560 -100 -1520 -100 {}
N -1280 -700 -1280 -650 {}
N -1280 -590 -1280 -400 {}
N -1280 -400 -1280 -160 {}
N -1280 -160 -1280 -130 {}
N -1280 -70 -1280 300 {}
N -1320 -160 -1320 -100 {}
N -1320 -160 -1280 -160 {}
N -1280 -620 -1240 -620 {}
N -1280 -100 -1240 -100 {}
N -1360 -620 -1320 -620 {}
N -1080 -700 -1080 -650 {}
N -1080 -590 -1080 -400 {}
N -1080 -400 -1080 -220 {}
N -1080 -220 -1080 -130 {}
N -1080 -70 -1080 300 {}
N -1280 -160 -1140 -160 {}
N -1140 -160 -1140 -100 {}
N -1140 -100 -1120 -100 {}
N -1080 -220 -980 -220 {}
N -980 -220 -980 -100 {}
N -940 -130 -940 -160 {}
N -940 -70 -940 300 {}
N -1080 -620 -1040 -620 {}
N -1080 -100 -1040 -100 {}
N -940 -100 -900 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -470 0 1 {name=M1[39:0]
L="tcleval([sizes::value pair l])"
W="tcleval([sizes::value pair w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -120 -470 0 0 {name=M2[39:0]
L="tcleval([sizes::value pair l])"
W="tcleval([sizes::value pair w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -20 -620 0 0 {name=MT[19:0]
L="tcleval([sizes::value ota tail_l])"
W="tcleval([sizes::value ota tail_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -620 0 1 {name=MLN[5:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -400 -620 0 0 {name=MLP[5:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 870 -620 0 1 {name=MBTN[1:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -870 -620 0 0 {name=MBTP[1:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -20 -150 0 0 {name=MCT[7:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -620 0 0 {name=MPH
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -620 0 0 {name=MPD
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -620 0 0 {name=MPC
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -520 0 1 {name=MQN[5:0]
L="tcleval([sizes::value ota pcascode_l])"
W="tcleval([sizes::value ota pcascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -400 -520 0 0 {name=MQP[5:0]
L="tcleval([sizes::value ota pcascode_l])"
W="tcleval([sizes::value ota pcascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -520 0 0 {name=MPDC
L="tcleval([sizes::value ota pcascode_l])"
W="tcleval([sizes::value ota pcascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 1 {name=MSN[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=MSP[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 1 {name=MCN[11:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -700 -100 0 0 {name=MCP[11:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 190 0 0 {name=MCDA[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 190 0 1 {name=MCDB[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -100 0 0 {name=MRS
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -100 0 0 {name=MNP
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -100 0 0 {name=MNC[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 1 {name=MKN[3:0]
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=MKP[3:0]
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 80 0 0 {name=MCAC[3:0]
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 1 {name=MCBC[3:0]
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -300 0 0 {name=MRC
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -300 0 0 {name=MNPC
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -500 0 1 {name=MBAN
L="tcleval([sizes::value ota booster_l])"
W="tcleval([sizes::value ota booster_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -500 0 0 {name=MBBN
L="tcleval([sizes::value ota booster_l])"
W="tcleval([sizes::value ota booster_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MBMN
L="tcleval([sizes::value ota booster_load_l])"
W="tcleval([sizes::value ota booster_load_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 1 {name=MBON
L="tcleval([sizes::value ota booster_load_l])"
W="tcleval([sizes::value ota booster_load_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -940 -500 0 0 {name=MBAP
L="tcleval([sizes::value ota booster_l])"
W="tcleval([sizes::value ota booster_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -760 -500 0 1 {name=MBBP
L="tcleval([sizes::value ota booster_l])"
W="tcleval([sizes::value ota booster_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -900 -380 0 1 {name=MBMP
L="tcleval([sizes::value ota booster_load_l])"
W="tcleval([sizes::value ota booster_load_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -800 -380 0 0 {name=MBOP
L="tcleval([sizes::value ota booster_load_l])"
W="tcleval([sizes::value ota booster_load_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -100 -20 0 0 {name=MCA[7:0]
L="tcleval([sizes::value ota cmfb_l])"
W="tcleval([sizes::value ota cmfb_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 -20 0 1 {name=MCB[7:0]
L="tcleval([sizes::value ota cmfb_l])"
W="tcleval([sizes::value ota cmfb_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -100 0 0 {name=MNH
L="tcleval([sizes::value ota reference_l])"
W="tcleval([sizes::value ota reference_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -250 2 0 {name=RAP
L="tcleval([sizes::value ota averager_l])"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -110 0 0 {name=RAN
L="tcleval([sizes::value ota averager_l])"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -250 2 0 {name=CAP
W="tcleval([sizes::value ota bypass_side])"
L="tcleval([sizes::value ota bypass_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -110 0 0 {name=CAN
W="tcleval([sizes::value ota bypass_side])"
L="tcleval([sizes::value ota bypass_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -620 0 0 {name=MUP
L="tcleval([sizes::value ota startup_l])"
W="tcleval([sizes::value ota startup_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -100 0 0 {name=MUS
L="tcleval([sizes::value ota reference_l])"
W="tcleval([sizes::value ota reference_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -960 -100 0 0 {name=MUK
L="tcleval([sizes::value ota reference_l])"
W="tcleval([sizes::value ota reference_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} -2300 -600 0 0 {name=pINP lab=INP}
C {devices/ipin.sym} -2300 -540 0 0 {name=pINN lab=INN}
C {devices/opin.sym} -2300 -480 0 0 {name=pOUTP lab=OUTP}
C {devices/opin.sym} -2300 -420 0 0 {name=pOUTN lab=OUTN}
C {devices/iopin.sym} -2300 -360 0 0 {name=pMID lab=MID}
C {devices/ipin.sym} -2300 -300 0 0 {name=pVREF lab=VREF}
C {devices/ipin.sym} -2300 -240 0 0 {name=pIBIAS lab=IBIAS}
C {devices/iopin.sym} -2300 -180 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -2300 -120 0 0 {name=pVSS lab=VSS}
C {devices/lab_pin.sym} -2000 -700 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2000 300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -460 -620 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -340 -620 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -460 -520 0 0 {name=l5 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -340 -520 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 -560 0 1 {name=l7 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} -300 -410 0 1 {name=l8 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -340 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -460 -100 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -760 -100 0 0 {name=l12 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} -640 -100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 -240 0 1 {name=l14 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 460 -620 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 340 -620 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -520 0 1 {name=l17 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 340 -520 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -560 0 0 {name=l19 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 300 -410 0 0 {name=l20 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l24 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l26 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} -930 -620 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -700 -500 0 1 {name=l28 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} -1000 -500 0 0 {name=l29 sig_type=std_logic lab=VFR}
C {devices/lab_pin.sym} -810 -620 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -960 -380 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 -380 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -960 -350 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 -350 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 930 -620 0 1 {name=l35 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l36 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l37 sig_type=std_logic lab=VFR}
C {devices/lab_pin.sym} 810 -620 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -380 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -350 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -350 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -850 -560 0 0 {name=l43 sig_type=std_logic lab=BTP}
C {devices/lab_pin.sym} 850 -560 0 0 {name=l44 sig_type=std_logic lab=BTN}
C {devices/lab_pin.sym} -920 -440 0 0 {name=l45 sig_type=std_logic lab=BAP}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l46 sig_type=std_logic lab=BAN}
C {devices/lab_pin.sym} -620 -380 0 1 {name=l47 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l48 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} -80 -620 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 40 -620 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l51 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 180 -470 0 1 {name=l52 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 -540 0 0 {name=l53 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 40 -150 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l57 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} -160 -20 0 0 {name=l58 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 160 -20 0 1 {name=l59 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -160 80 0 0 {name=l60 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 160 80 0 1 {name=l61 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} -40 80 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 80 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 190 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 190 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 190 0 0 {name=l66 sig_type=std_logic lab=CDA}
C {devices/lab_pin.sym} 160 190 0 1 {name=l67 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} -140 30 0 0 {name=l68 sig_type=std_logic lab=CDA}
C {devices/lab_pin.sym} 140 30 0 1 {name=l69 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} -80 140 0 0 {name=l70 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 80 140 0 1 {name=l71 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -110 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l74 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1400 -80 0 1 {name=l75 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1400 -180 0 1 {name=l76 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -1880 -380 0 1 {name=l77 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1960 -300 0 0 {name=l78 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} -1960 -100 0 0 {name=l79 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1840 -300 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1840 -100 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1840 -200 0 1 {name=l82 sig_type=std_logic lab=VFR}
C {devices/lab_pin.sym} -1760 -620 0 0 {name=l83 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -1760 -520 0 0 {name=l84 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -1760 -300 0 0 {name=l85 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} -1760 -100 0 0 {name=l86 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1640 -620 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1640 -520 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1640 -300 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1640 -100 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1640 -420 0 1 {name=l91 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -1680 -570 0 1 {name=l92 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} -1680 -200 0 1 {name=l93 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -1440 -620 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1440 -100 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1560 -100 0 0 {name=l96 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1480 -400 0 1 {name=l97 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -1240 -620 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1240 -100 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1360 -620 0 0 {name=l100 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -1280 -400 0 1 {name=l101 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} -1120 -620 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1040 -620 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1080 -400 0 1 {name=l104 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} -1040 -100 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -940 -160 0 1 {name=l106 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -900 -100 0 1 {name=l107 sig_type=std_logic lab=VSS}
