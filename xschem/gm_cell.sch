v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell} -2900 -1120 0 0 0.8 0.8 {}
T {Triode-unit diodes M1 and M2 and the tuned device M101 share the source node VS above the tail M7.} -2900 -1020 0 0 0.4 0.4 {}
T {The Gm CMFB compares VS with MID and drives VPG, the gate of the PMOS sources.} -2900 -990 0 0 0.4 0.4 {}
T {The VTUNE amplifier compares VCM, which follows the drain of M101, with the mean of FOLLOWER1 and FOLLOWER2 and drives the gate of M101.} -2900 -960 0 0 0.4 0.4 {}
T {Device sizes come from sizing/sizes.tcl. Each array width is typed and equals a unit count there.} -2900 -930 0 0 0.3 0.3 {}
T {bias} -2540 -860 0 0 0.5 0.5 {}
T {Gm CMFB} -1960 -860 0 0 0.5 0.5 {}
T {Gm core} -460 -860 0 0 0.5 0.5 {}
T {VTUNE amplifier} 660 -860 0 0 0.5 0.5 {}
T {followers} 2500 -860 0 0 0.5 0.5 {}
N -2600 -800 -2280 -800 {}
N -2280 -800 -1920 -800 {}
N -1920 -800 -1500 -800 {}
N -1500 -800 -1080 -800 {}
N -1080 -800 -580 -800 {}
N -580 -800 -220 -800 {}
N -220 -800 120 -800 {}
N 120 -800 680 -800 {}
N 680 -800 1120 -800 {}
N 1120 -800 1960 -800 {}
N 1960 -800 2320 -800 {}
N 2320 -800 2600 -800 {}
N 2600 -800 2880 -800 {}
N -2600 -120 -2520 -120 {}
N -2520 -120 -2280 -120 {}
N -2280 -120 -1920 -120 {}
N -1920 -120 -1680 -120 {}
N -1680 -120 -1320 -120 {}
N -1320 -120 -1080 -120 {}
N -1080 -120 -400 -120 {}
N -400 -120 680 -120 {}
N 680 -120 920 -120 {}
N 920 -120 1320 -120 {}
N 1320 -120 1960 -120 {}
N 1960 -120 2320 -120 {}
N 2320 -120 2600 -120 {}
N 2600 -120 2880 -120 {}
N -2280 -800 -2280 -730 {}
N -2280 -700 -2240 -700 {}
N -2320 -700 -2320 -640 {}
N -2320 -640 -2280 -640 {}
N -2280 -670 -2280 -640 {}
N -2280 -640 -2280 -460 {}
N -2280 -460 -2280 -280 {}
N -2280 -460 -2240 -460 {}
N -2480 -250 -2320 -250 {}
N -2480 -310 -2480 -250 {}
N -2520 -310 -2480 -310 {}
N -2520 -310 -2520 -280 {}
N -2520 -460 -2520 -310 {}
N -2520 -220 -2520 -120 {}
N -2280 -220 -2280 -120 {}
N -2560 -250 -2520 -250 {}
N -2280 -250 -2240 -250 {}
N -1920 -800 -1920 -730 {}
N -1080 -800 -1080 -730 {}
N -1500 -800 -1500 -620 {}
N -1920 -220 -1920 -120 {}
N -1680 -220 -1680 -120 {}
N -1320 -220 -1320 -120 {}
N -1080 -220 -1080 -120 {}
N -1960 -700 -1920 -700 {}
N -1080 -700 -1040 -700 {}
N -1500 -590 -1460 -590 {}
N -1580 -590 -1540 -590 {}
N -1880 -700 -1120 -700 {}
N -1880 -700 -1880 -640 {}
N -1920 -640 -1880 -640 {}
N -1920 -670 -1920 -640 {}
N -1920 -640 -1920 -460 {}
N -1920 -460 -1920 -280 {}
N -1960 -460 -1920 -460 {}
N -1500 -560 -1500 -530 {}
N -1500 -530 -1500 -470 {}
N -1680 -530 -1680 -500 {}
N -1680 -530 -1500 -530 {}
N -1500 -530 -1320 -530 {}
N -1320 -530 -1320 -500 {}
N -1680 -470 -1500 -470 {}
N -1500 -470 -1320 -470 {}
N -1760 -470 -1720 -470 {}
N -1880 -250 -1720 -250 {}
N -1720 -310 -1720 -250 {}
N -1720 -310 -1680 -310 {}
N -1680 -440 -1680 -380 {}
N -1680 -380 -1680 -310 {}
N -1680 -310 -1680 -280 {}
N -1680 -380 -1640 -380 {}
N -1280 -250 -1120 -250 {}
N -1280 -310 -1280 -250 {}
N -1320 -310 -1280 -310 {}
N -1320 -440 -1320 -380 {}
N -1320 -380 -1320 -310 {}
N -1320 -310 -1320 -280 {}
N -1360 -380 -1320 -380 {}
N -1960 -250 -1920 -250 {}
N -1680 -250 -1640 -250 {}
N -1360 -250 -1320 -250 {}
N -1080 -250 -1040 -250 {}
N -1080 -670 -1080 -640 {}
N -1080 -640 -1080 -380 {}
N -1080 -380 -1080 -280 {}
N -1080 -380 -1040 -380 {}
N -1080 -640 -940 -640 {}
N -940 -640 -700 -640 {}
N -700 -700 -700 -640 {}
N -700 -700 -620 -700 {}
N -1000 -610 -960 -610 {}
N -940 -580 -940 -555 {}
N -940 -555 -940 -530 {}
N -980 -555 -940 -555 {}
N -580 -800 -580 -730 {}
N -220 -800 -220 -730 {}
N 120 -800 120 -730 {}
N -580 -700 -540 -700 {}
N -260 -700 -220 -700 {}
N 80 -700 120 -700 {}
N -180 -700 -140 -700 {}
N 160 -700 200 -700 {}
N -580 -670 -580 -620 {}
N -580 -620 -580 -570 {}
N -620 -620 -620 -540 {}
N -620 -620 -580 -620 {}
N -680 -540 -620 -540 {}
N -220 -670 -220 -620 {}
N -220 -620 -220 -570 {}
N -180 -620 -180 -540 {}
N -220 -620 -180 -620 {}
N -180 -540 -120 -540 {}
N -580 -540 -540 -540 {}
N -260 -540 -220 -540 {}
N 80 -540 120 -540 {}
N -580 -510 -580 -470 {}
N -220 -510 -220 -470 {}
N 120 -510 120 -470 {}
N -1280 -470 -940 -470 {}
N -940 -470 -580 -470 {}
N -580 -470 -400 -470 {}
N -400 -470 -220 -470 {}
N -220 -470 120 -470 {}
N -400 -470 -400 -400 {}
N -400 -340 -400 -120 {}
N -480 -370 -440 -370 {}
N -400 -370 -360 -370 {}
N 120 -670 120 -600 {}
N 120 -600 120 -570 {}
N 680 -800 680 -730 {}
N 1960 -800 1960 -730 {}
N 1120 -800 1120 -620 {}
N 680 -220 680 -120 {}
N 920 -220 920 -120 {}
N 1320 -220 1320 -120 {}
N 1960 -220 1960 -120 {}
N 640 -700 680 -700 {}
N 1960 -700 2000 -700 {}
N 1080 -590 1120 -590 {}
N 1160 -590 1200 -590 {}
N 120 -600 400 -600 {}
N 400 -600 440 -600 {}
N 400 -540 400 -515 {}
N 400 -515 400 -490 {}
N 400 -515 440 -515 {}
N 420 -460 460 -460 {}
N 160 -540 200 -540 {}
N 200 -540 200 -400 {}
N 200 -400 400 -400 {}
N 400 -400 680 -400 {}
N 400 -430 400 -400 {}
N 720 -700 1920 -700 {}
N 1920 -700 1920 -640 {}
N 1920 -640 1960 -640 {}
N 1960 -670 1960 -640 {}
N 1960 -640 1960 -380 {}
N 1960 -380 1960 -280 {}
N 1960 -380 2000 -380 {}
N 1120 -560 1120 -530 {}
N 1120 -530 1120 -470 {}
N 920 -530 920 -500 {}
N 920 -530 1120 -530 {}
N 1120 -530 1320 -530 {}
N 1320 -530 1320 -500 {}
N 1320 -530 1680 -530 {}
N 1680 -530 1680 -500 {}
N 920 -470 1120 -470 {}
N 1120 -470 1320 -470 {}
N 1640 -470 1680 -470 {}
N 840 -470 880 -470 {}
N 1360 -470 1400 -470 {}
N 1720 -470 1760 -470 {}
N 720 -250 880 -250 {}
N 880 -310 880 -250 {}
N 880 -310 920 -310 {}
N 920 -440 920 -380 {}
N 920 -380 920 -310 {}
N 920 -310 920 -280 {}
N 920 -380 960 -380 {}
N 1360 -250 1920 -250 {}
N 1360 -310 1360 -250 {}
N 1320 -310 1360 -310 {}
N 1320 -440 1320 -410 {}
N 1320 -410 1320 -380 {}
N 1320 -380 1320 -310 {}
N 1320 -310 1320 -280 {}
N 1680 -440 1680 -410 {}
N 1320 -410 1680 -410 {}
N 1280 -380 1320 -380 {}
N 680 -670 680 -400 {}
N 680 -400 680 -280 {}
N 640 -250 680 -250 {}
N 920 -250 960 -250 {}
N 1280 -250 1320 -250 {}
N 1960 -250 2000 -250 {}
N 2320 -800 2320 -630 {}
N 2240 -600 2280 -600 {}
N 2320 -600 2360 -600 {}
N 2360 -600 2360 -530 {}
N 2320 -530 2360 -530 {}
N 2320 -570 2320 -530 {}
N 2320 -530 2320 -480 {}
N 2320 -480 2320 -330 {}
N 2320 -480 2380 -480 {}
N 2240 -300 2280 -300 {}
N 2320 -300 2360 -300 {}
N 2320 -270 2320 -120 {}
N 2600 -800 2600 -630 {}
N 2520 -600 2560 -600 {}
N 2600 -600 2640 -600 {}
N 2640 -600 2640 -530 {}
N 2600 -530 2640 -530 {}
N 2600 -570 2600 -530 {}
N 2600 -530 2600 -480 {}
N 2600 -480 2600 -330 {}
N 2600 -480 2660 -480 {}
N 2520 -300 2560 -300 {}
N 2600 -300 2640 -300 {}
N 2600 -270 2600 -120 {}
N 2880 -800 2880 -630 {}
N 2800 -600 2840 -600 {}
N 2880 -600 2920 -600 {}
N 2920 -600 2920 -530 {}
N 2880 -530 2920 -530 {}
N 2880 -570 2880 -530 {}
N 2880 -530 2880 -480 {}
N 2880 -480 2880 -330 {}
N 2880 -480 2940 -480 {}
N 2800 -300 2840 -300 {}
N 2880 -300 2920 -300 {}
N 2880 -270 2880 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} -2300 -700 0 0 {name=MBP[7:0]
L="tcleval([sizes::value gm pbias_l])"
W="tcleval([sizes::value gm pbias_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2300 -250 0 0 {name=MBF[7:0]
L="tcleval([sizes::value gm bias_l])"
W="tcleval([sizes::value gm bias_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2500 -250 0 1 {name=MB[7:0]
L="tcleval([sizes::value gm bias_l])"
W="tcleval([sizes::value gm bias_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1900 -700 0 1 {name=MCPD
L="tcleval([sizes::value gm cmfb_load_l])"
W="tcleval([sizes::value gm cmfb_load_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -700 0 0 {name=MCPO
L="tcleval([sizes::value gm cmfb_load_l])"
W="tcleval([sizes::value gm cmfb_load_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1520 -590 0 0 {name=MCT
L="tcleval([sizes::value gm pbias_l])"
W="tcleval([sizes::value gm pbias_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -470 0 0 {name=MCB[3:0]
L="tcleval([sizes::value gm cmfb_l])"
W="tcleval([sizes::value gm cmfb_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -470 0 1 {name=MCA[3:0]
L="tcleval([sizes::value gm cmfb_l])"
W="tcleval([sizes::value gm cmfb_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -250 0 1 {name=MCMB
L="tcleval([sizes::value gm cmfb_mirror_l])"
W="tcleval([sizes::value gm cmfb_mirror_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -250 0 0 {name=MCLB
L="tcleval([sizes::value gm cmfb_mirror_l])"
W="tcleval([sizes::value gm cmfb_mirror_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -250 0 1 {name=MCLA
L="tcleval([sizes::value gm cmfb_mirror_l])"
W="tcleval([sizes::value gm cmfb_mirror_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -250 0 0 {name=MCMA
L="tcleval([sizes::value gm cmfb_mirror_l])"
W="tcleval([sizes::value gm cmfb_mirror_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -940 -610 2 1 {name=RCMFB
L="tcleval([sizes::value gm cmfb_zero_l])"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -940 -500 0 0 {name=CCMFB[23:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -600 -700 0 0 {name=MS1[19:0]
L="tcleval([sizes::value source l])"
W="tcleval([sizes::value source w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 1 {name=MS2[19:0]
L="tcleval([sizes::value source l])"
W="tcleval([sizes::value source w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 140 -700 0 1 {name=MS101[19:0]
L="tcleval([sizes::value source l])"
W="tcleval([sizes::value source w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -600 -540 0 0 {name=M1[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -200 -540 0 1 {name=M2[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 140 -540 0 1 {name=M101[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -420 -370 0 0 {name=M7
L="tcleval([sizes::value gm tail_l])"
W="tcleval([sizes::value gm tail_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -570 2 0 {name=CTUNE[11:0]
W="tcleval([sizes::value capacitor w])"
L="tcleval([sizes::value capacitor l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -460 0 1 {name=RTUNE
L="tcleval([sizes::value gm tune_zero_l])"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 1 {name=MVPO
L="tcleval([sizes::value gm tune_load_l])"
W="tcleval([sizes::value gm tune_load_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -700 0 0 {name=MVPD
L="tcleval([sizes::value gm tune_load_l])"
W="tcleval([sizes::value gm tune_load_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -590 0 1 {name=MVT
L="tcleval([sizes::value gm pbias_l])"
W="tcleval([sizes::value gm tune_tail_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -470 0 0 {name=MVA[1:0]
L="tcleval([sizes::value gm tune_l])"
W="tcleval([sizes::value gm tune_w])"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -470 0 1 {name=MVB1
L="tcleval([sizes::value gm tune_l])"
W="tcleval([sizes::value gm tune_w])"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -470 0 1 {name=MVB2
L="tcleval([sizes::value gm tune_l])"
W="tcleval([sizes::value gm tune_w])"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 1 {name=MVMA
L="tcleval([sizes::value gm tune_mirror_l])"
W="tcleval([sizes::value gm tune_mirror_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MVLA
L="tcleval([sizes::value gm tune_mirror_l])"
W="tcleval([sizes::value gm tune_mirror_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -250 0 1 {name=MVLB
L="tcleval([sizes::value gm tune_mirror_l])"
W="tcleval([sizes::value gm tune_mirror_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -250 0 0 {name=MVMB
L="tcleval([sizes::value gm tune_mirror_l])"
W="tcleval([sizes::value gm tune_mirror_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=MF1[1:0]
L="tcleval([sizes::value follower l])"
W="tcleval([sizes::value follower w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MFS1[21:0]
L="tcleval([sizes::value gm bias_l])"
W="tcleval([sizes::value gm bias_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -600 0 0 {name=MF2[1:0]
L="tcleval([sizes::value follower l])"
W="tcleval([sizes::value follower w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -300 0 0 {name=MFS2[21:0]
L="tcleval([sizes::value gm bias_l])"
W="tcleval([sizes::value gm bias_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -600 0 0 {name=MF101[1:0]
L="tcleval([sizes::value follower l])"
W="tcleval([sizes::value follower w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -300 0 0 {name=MFS101[21:0]
L="tcleval([sizes::value gm bias_l])"
W="tcleval([sizes::value gm bias_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} -2900 -740 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -2900 -680 0 0 {name=pVSS lab=VSS}
C {devices/ipin.sym} -2900 -620 0 0 {name=pIBIAS lab=IBIAS}
C {devices/ipin.sym} -2900 -560 0 0 {name=pVF2 lab=VF2}
C {devices/ipin.sym} -2900 -500 0 0 {name=pMID lab=MID}
C {devices/opin.sym} -2900 -440 0 0 {name=pVS lab=VS}
C {devices/opin.sym} -2900 -380 0 0 {name=pVTUNE lab=VTUNE}
C {devices/iopin.sym} -2900 -320 0 0 {name=pDRAIN1 lab=DRAIN1}
C {devices/iopin.sym} -2900 -260 0 0 {name=pDRAIN2 lab=DRAIN2}
C {devices/opin.sym} -2900 -200 0 0 {name=pFOLLOWER1 lab=FOLLOWER1}
C {devices/opin.sym} -2900 -140 0 0 {name=pFOLLOWER2 lab=FOLLOWER2}
C {devices/opin.sym} -2900 -80 0 0 {name=pVCM lab=VCM}
C {devices/lab_pin.sym} -2600 -800 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2600 -120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2240 -700 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2240 -460 0 1 {name=l4 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -2520 -460 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -2560 -250 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2240 -250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1960 -700 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1040 -700 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1460 -590 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1580 -590 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -1960 -460 0 0 {name=l12 sig_type=std_logic lab=CMFBC}
C {devices/lab_pin.sym} -1500 -530 0 0 {name=l13 sig_type=std_logic lab=TAILC}
C {devices/lab_pin.sym} -1760 -470 0 0 {name=l14 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -1640 -380 0 1 {name=l15 sig_type=std_logic lab=CMFBB}
C {devices/lab_pin.sym} -1360 -380 0 0 {name=l16 sig_type=std_logic lab=CMFBA}
C {devices/lab_pin.sym} -1960 -250 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1640 -250 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1360 -250 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1040 -250 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1040 -380 0 1 {name=l21 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} -1000 -610 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 -555 0 0 {name=l23 sig_type=std_logic lab=ZEROC}
C {devices/lab_pin.sym} -540 -700 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -260 -700 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -700 0 1 {name=l27 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 200 -700 0 1 {name=l28 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} -680 -540 0 0 {name=l29 sig_type=std_logic lab=DRAIN1}
C {devices/lab_pin.sym} -120 -540 0 1 {name=l30 sig_type=std_logic lab=DRAIN2}
C {devices/lab_pin.sym} -540 -540 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -540 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -400 -470 0 0 {name=l34 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} -480 -370 0 0 {name=l35 sig_type=std_logic lab=VF2}
C {devices/lab_pin.sym} -360 -370 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -700 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 -700 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -590 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -590 0 1 {name=l40 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -600 0 1 {name=l41 sig_type=std_logic lab=DRAIN101}
C {devices/lab_pin.sym} 440 -515 0 1 {name=l42 sig_type=std_logic lab=ZEROT}
C {devices/lab_pin.sym} 460 -460 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l44 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2000 -380 0 1 {name=l45 sig_type=std_logic lab=TUNEC}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l46 sig_type=std_logic lab=TAILV}
C {devices/lab_pin.sym} 1640 -470 0 0 {name=l47 sig_type=std_logic lab=TAILV}
C {devices/lab_pin.sym} 840 -470 0 0 {name=l48 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1400 -470 0 1 {name=l49 sig_type=std_logic lab=FOLLOWER1}
C {devices/lab_pin.sym} 1760 -470 0 1 {name=l50 sig_type=std_logic lab=FOLLOWER2}
C {devices/lab_pin.sym} 960 -380 0 1 {name=l51 sig_type=std_logic lab=TUNEA}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l52 sig_type=std_logic lab=TUNEB}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -250 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -250 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 -600 0 0 {name=l57 sig_type=std_logic lab=DRAIN1}
C {devices/lab_pin.sym} 2380 -480 0 1 {name=l58 sig_type=std_logic lab=FOLLOWER1}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2360 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -600 0 0 {name=l61 sig_type=std_logic lab=DRAIN2}
C {devices/lab_pin.sym} 2660 -480 0 1 {name=l62 sig_type=std_logic lab=FOLLOWER2}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l63 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2640 -300 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 -600 0 0 {name=l65 sig_type=std_logic lab=DRAIN101}
C {devices/lab_pin.sym} 2940 -480 0 1 {name=l66 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2800 -300 0 0 {name=l67 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l68 sig_type=std_logic lab=VSS}
