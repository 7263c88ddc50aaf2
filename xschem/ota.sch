v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota} -640 -420 0 0 0.6 0.6 {}
T {Device sizes come from sizing/sizes.tcl, groups pair and ota. xschem takes instance names without Tcl, so each
array width is typed, and tests/schematic.test holds it equal to the unit count of the sizes source.} -640 -300 0 0 0.3 0.3 {}
T {input pair} -60 -120 0 0 0.4 0.4 {}
T {PMOS sources} 340 -120 0 0 0.4 0.4 {}
T {PMOS cascodes} 740 -120 0 0 0.4 0.4 {}
T {NMOS sinks} 1140 -120 0 0 0.4 0.4 {}
T {NMOS cascodes} 1540 -120 0 0 0.4 0.4 {}
T {gain boosters} 1940 -120 0 0 0.4 0.4 {}
T {CMFB pair and reference} 2340 -120 0 0 0.4 0.4 {}
T {averager and bypass} 2740 -120 0 0 0.4 0.4 {}
N -60 0 -20 0 {lab=INP}
N 20 -30 80 -30 {lab=TAIL}
N 20 0 80 0 {lab=TAIL}
N 20 30 80 30 {lab=FOLDN}
N -60 160 -20 160 {lab=INN}
N 20 130 80 130 {lab=TAIL}
N 20 160 80 160 {lab=TAIL}
N 20 190 80 190 {lab=FOLDP}
N 340 0 380 0 {lab=VBP}
N 420 -30 480 -30 {lab=VDD}
N 420 0 480 0 {lab=VDD}
N 420 30 480 30 {lab=TAIL}
N 340 160 380 160 {lab=VBP}
N 420 130 480 130 {lab=VDD}
N 420 160 480 160 {lab=VDD}
N 420 190 480 190 {lab=LN}
N 340 320 380 320 {lab=VBP}
N 420 290 480 290 {lab=VDD}
N 420 320 480 320 {lab=VDD}
N 420 350 480 350 {lab=LP}
N 340 480 380 480 {lab=VBP}
N 420 450 480 450 {lab=VDD}
N 420 480 480 480 {lab=VDD}
N 420 510 480 510 {lab=BTN}
N 340 640 380 640 {lab=VBP}
N 420 610 480 610 {lab=VDD}
N 420 640 480 640 {lab=VDD}
N 420 670 480 670 {lab=BTP}
N 340 800 380 800 {lab=VBP}
N 420 770 480 770 {lab=VDD}
N 420 800 480 800 {lab=VDD}
N 420 830 480 830 {lab=CT}
N 340 960 380 960 {lab=VBP}
N 420 930 480 930 {lab=VDD}
N 420 960 480 960 {lab=VDD}
N 420 990 480 990 {lab=V1}
N 340 1120 380 1120 {lab=VBP}
N 420 1090 480 1090 {lab=VDD}
N 420 1120 480 1120 {lab=VDD}
N 420 1150 480 1150 {lab=ZP}
N 340 1280 380 1280 {lab=VBPC}
N 420 1250 480 1250 {lab=VDD}
N 420 1280 480 1280 {lab=VDD}
N 420 1310 480 1310 {lab=VBPC}
N 740 0 780 0 {lab=VBPC}
N 820 -30 880 -30 {lab=LN}
N 820 0 880 0 {lab=VDD}
N 820 30 880 30 {lab=OUTN}
N 740 160 780 160 {lab=VBPC}
N 820 130 880 130 {lab=LP}
N 820 160 880 160 {lab=VDD}
N 820 190 880 190 {lab=OUTP}
N 740 320 780 320 {lab=VBPC}
N 820 290 880 290 {lab=ZP}
N 820 320 880 320 {lab=VDD}
N 820 350 880 350 {lab=VBP}
N 1140 0 1180 0 {lab=IBIAS}
N 1220 -30 1280 -30 {lab=FOLDN}
N 1220 0 1280 0 {lab=VSS}
N 1220 30 1280 30 {lab=VSS}
N 1140 160 1180 160 {lab=IBIAS}
N 1220 130 1280 130 {lab=FOLDP}
N 1220 160 1280 160 {lab=VSS}
N 1220 190 1280 190 {lab=VSS}
N 1140 320 1180 320 {lab=VCMFB}
N 1220 290 1280 290 {lab=FOLDN}
N 1220 320 1280 320 {lab=VSS}
N 1220 350 1280 350 {lab=VSS}
N 1140 480 1180 480 {lab=VCMFB}
N 1220 450 1280 450 {lab=FOLDP}
N 1220 480 1280 480 {lab=VSS}
N 1220 510 1280 510 {lab=VSS}
N 1140 640 1180 640 {lab=CDA}
N 1220 610 1280 610 {lab=YA}
N 1220 640 1280 640 {lab=VSS}
N 1220 670 1280 670 {lab=VSS}
N 1140 800 1180 800 {lab=VCMFB}
N 1220 770 1280 770 {lab=YB}
N 1220 800 1280 800 {lab=VSS}
N 1220 830 1280 830 {lab=VSS}
N 1140 960 1180 960 {lab=IBIAS}
N 1220 930 1280 930 {lab=VFR}
N 1220 960 1280 960 {lab=VSS}
N 1220 990 1280 990 {lab=VSS}
N 1140 1120 1180 1120 {lab=IBIAS}
N 1220 1090 1280 1090 {lab=XP}
N 1220 1120 1280 1120 {lab=VSS}
N 1220 1150 1280 1150 {lab=VSS}
N 1140 1280 1180 1280 {lab=IBIAS}
N 1220 1250 1280 1250 {lab=VBPC}
N 1220 1280 1280 1280 {lab=VSS}
N 1220 1310 1280 1310 {lab=VSS}
N 1540 0 1580 0 {lab=GN}
N 1620 -30 1680 -30 {lab=OUTN}
N 1620 0 1680 0 {lab=VSS}
N 1620 30 1680 30 {lab=FOLDN}
N 1540 160 1580 160 {lab=GP}
N 1620 130 1680 130 {lab=OUTP}
N 1620 160 1680 160 {lab=VSS}
N 1620 190 1680 190 {lab=FOLDP}
N 1540 320 1580 320 {lab=V1}
N 1620 290 1680 290 {lab=CDA}
N 1620 320 1680 320 {lab=VSS}
N 1620 350 1680 350 {lab=YA}
N 1540 480 1580 480 {lab=V1}
N 1620 450 1680 450 {lab=VCMFB}
N 1620 480 1680 480 {lab=VSS}
N 1620 510 1680 510 {lab=YB}
N 1540 640 1580 640 {lab=V1}
N 1620 610 1680 610 {lab=IBIAS}
N 1620 640 1680 640 {lab=VSS}
N 1620 670 1680 670 {lab=VFR}
N 1540 800 1580 800 {lab=V1}
N 1620 770 1680 770 {lab=VBP}
N 1620 800 1680 800 {lab=VSS}
N 1620 830 1680 830 {lab=XP}
N 1940 0 1980 0 {lab=VFR}
N 2020 -30 2080 -30 {lab=BTN}
N 2020 0 2080 0 {lab=BTN}
N 2020 30 2080 30 {lab=BAN}
N 1940 160 1980 160 {lab=FOLDN}
N 2020 130 2080 130 {lab=BTN}
N 2020 160 2080 160 {lab=BTN}
N 2020 190 2080 190 {lab=GN}
N 1940 320 1980 320 {lab=BAN}
N 2020 290 2080 290 {lab=BAN}
N 2020 320 2080 320 {lab=VSS}
N 2020 350 2080 350 {lab=VSS}
N 1940 480 1980 480 {lab=BAN}
N 2020 450 2080 450 {lab=GN}
N 2020 480 2080 480 {lab=VSS}
N 2020 510 2080 510 {lab=VSS}
N 1940 640 1980 640 {lab=VFR}
N 2020 610 2080 610 {lab=BTP}
N 2020 640 2080 640 {lab=BTP}
N 2020 670 2080 670 {lab=BAP}
N 1940 800 1980 800 {lab=FOLDP}
N 2020 770 2080 770 {lab=BTP}
N 2020 800 2080 800 {lab=BTP}
N 2020 830 2080 830 {lab=GP}
N 1940 960 1980 960 {lab=BAP}
N 2020 930 2080 930 {lab=BAP}
N 2020 960 2080 960 {lab=VSS}
N 2020 990 2080 990 {lab=VSS}
N 1940 1120 1980 1120 {lab=BAP}
N 2020 1090 2080 1090 {lab=GP}
N 2020 1120 2080 1120 {lab=VSS}
N 2020 1150 2080 1150 {lab=VSS}
N 2340 0 2380 0 {lab=MID}
N 2420 -30 2480 -30 {lab=CT}
N 2420 0 2480 0 {lab=CT}
N 2420 30 2480 30 {lab=CDA}
N 2340 160 2380 160 {lab=VREF}
N 2420 130 2480 130 {lab=CT}
N 2420 160 2480 160 {lab=CT}
N 2420 190 2480 190 {lab=VCMFB}
N 2340 320 2380 320 {lab=V1}
N 2420 290 2480 290 {lab=V1}
N 2420 320 2480 320 {lab=VSS}
N 2420 350 2480 350 {lab=VSS}
N 2800 -30 2800 -60 {lab=MID}
N 2800 30 2800 60 {lab=OUTP}
N 2780 0 2740 0 {lab=VSS}
N 2800 170 2800 140 {lab=MID}
N 2800 230 2800 260 {lab=OUTN}
N 2780 200 2740 200 {lab=VSS}
N 2800 370 2800 340 {lab=MID}
N 2800 430 2800 460 {lab=OUTP}
N 2800 570 2800 540 {lab=MID}
N 2800 630 2800 660 {lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1[39:0]
L="tcleval([sizes::value pair l])"
W="tcleval([sizes::value pair w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2[39:0]
L="tcleval([sizes::value pair l])"
W="tcleval([sizes::value pair w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MT[19:0]
L="tcleval([sizes::value ota tail_l])"
W="tcleval([sizes::value ota tail_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MLN[5:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MLP[5:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MBTN[1:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MBTP[1:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MCT[7:0]
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=MPH
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MPD
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1280 0 0 {name=MPC
L="tcleval([sizes::value ota source_l])"
W="tcleval([sizes::value ota source_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MQN[5:0]
L="tcleval([sizes::value ota pcascode_l])"
W="tcleval([sizes::value ota pcascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MQP[5:0]
L="tcleval([sizes::value ota pcascode_l])"
W="tcleval([sizes::value ota pcascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MPDC
L="tcleval([sizes::value ota pcascode_l])"
W="tcleval([sizes::value ota pcascode_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSN[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MSP[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MCN[11:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MCP[11:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MCDA[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MCDB[3:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MRS
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNP
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=MNC[2:0]
L="tcleval([sizes::value ota sink_l])"
W="tcleval([sizes::value ota sink_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MKN[3:0]
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=MKP[3:0]
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MCAC[3:0]
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MCBC[3:0]
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MRC
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNPC
L="tcleval([sizes::value ota ncascode_l])"
W="tcleval([sizes::value ota ncascode_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MBAN
L="tcleval([sizes::value ota booster_l])"
W="tcleval([sizes::value ota booster_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 160 0 0 {name=MBBN
L="tcleval([sizes::value ota booster_l])"
W="tcleval([sizes::value ota booster_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MBMN
L="tcleval([sizes::value ota booster_load_l])"
W="tcleval([sizes::value ota booster_load_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MBON
L="tcleval([sizes::value ota booster_load_l])"
W="tcleval([sizes::value ota booster_load_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MBAP
L="tcleval([sizes::value ota booster_l])"
W="tcleval([sizes::value ota booster_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MBBP
L="tcleval([sizes::value ota booster_l])"
W="tcleval([sizes::value ota booster_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MBMP
L="tcleval([sizes::value ota booster_load_l])"
W="tcleval([sizes::value ota booster_load_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1120 0 0 {name=MBOP
L="tcleval([sizes::value ota booster_load_l])"
W="tcleval([sizes::value ota booster_load_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MCA[7:0]
L="tcleval([sizes::value ota cmfb_l])"
W="tcleval([sizes::value ota cmfb_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2400 160 0 0 {name=MCB[7:0]
L="tcleval([sizes::value ota cmfb_l])"
W="tcleval([sizes::value ota cmfb_w])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=MNH
L="tcleval([sizes::value ota reference_l])"
W="tcleval([sizes::value ota reference_w])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 0 0 0 {name=RAP
L="tcleval([sizes::value ota averager_l])"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 200 0 0 {name=RAN
L="tcleval([sizes::value ota averager_l])"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=CAP
W="tcleval([sizes::value ota bypass_side])"
L="tcleval([sizes::value ota bypass_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=CAN
W="tcleval([sizes::value ota bypass_side])"
L="tcleval([sizes::value ota bypass_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/ipin.sym} -600 -120 0 0 {name=pINP lab=INP}
C {devices/ipin.sym} -600 -80 0 0 {name=pINN lab=INN}
C {devices/opin.sym} -600 -40 0 0 {name=pOUTP lab=OUTP}
C {devices/opin.sym} -600 0 0 0 {name=pOUTN lab=OUTN}
C {devices/iopin.sym} -600 40 0 0 {name=pMID lab=MID}
C {devices/ipin.sym} -600 80 0 0 {name=pVREF lab=VREF}
C {devices/ipin.sym} -600 120 0 0 {name=pIBIAS lab=IBIAS}
C {devices/iopin.sym} -600 160 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -600 200 0 0 {name=pVSS lab=VSS}
C {devices/lab_pin.sym} -60 0 0 0 {name=p1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 80 -30 0 1 {name=p2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 0 0 1 {name=p3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 30 0 1 {name=p4 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} -60 160 0 0 {name=p5 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 80 130 0 1 {name=p6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 160 0 1 {name=p7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 190 0 1 {name=p8 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 340 0 0 0 {name=p9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 -30 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 30 0 1 {name=p12 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 340 160 0 0 {name=p13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 130 0 1 {name=p14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 160 0 1 {name=p15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 190 0 1 {name=p16 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 340 320 0 0 {name=p17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 290 0 1 {name=p18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 320 0 1 {name=p19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 350 0 1 {name=p20 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 340 480 0 0 {name=p21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 450 0 1 {name=p22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 480 0 1 {name=p23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 510 0 1 {name=p24 sig_type=std_logic lab=BTN}
C {devices/lab_pin.sym} 340 640 0 0 {name=p25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 610 0 1 {name=p26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 640 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 670 0 1 {name=p28 sig_type=std_logic lab=BTP}
C {devices/lab_pin.sym} 340 800 0 0 {name=p29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 770 0 1 {name=p30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 800 0 1 {name=p31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 830 0 1 {name=p32 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 340 960 0 0 {name=p33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 930 0 1 {name=p34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 960 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 990 0 1 {name=p36 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 340 1120 0 0 {name=p37 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 1090 0 1 {name=p38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1120 0 1 {name=p39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1150 0 1 {name=p40 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 340 1280 0 0 {name=p41 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 480 1250 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1280 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1310 0 1 {name=p44 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 740 0 0 0 {name=p45 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 880 -30 0 1 {name=p46 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 880 0 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 30 0 1 {name=p48 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 740 160 0 0 {name=p49 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 880 130 0 1 {name=p50 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 880 160 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 190 0 1 {name=p52 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 740 320 0 0 {name=p53 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 880 290 0 1 {name=p54 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 880 320 0 1 {name=p55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 350 0 1 {name=p56 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1140 0 0 0 {name=p57 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=p58 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 1280 0 0 1 {name=p59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 30 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 160 0 0 {name=p61 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1280 130 0 1 {name=p62 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1280 160 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 190 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 320 0 0 {name=p65 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 1280 290 0 1 {name=p66 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 1280 320 0 1 {name=p67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 350 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 480 0 0 {name=p69 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 1280 450 0 1 {name=p70 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1280 480 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 510 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 640 0 0 {name=p73 sig_type=std_logic lab=CDA}
C {devices/lab_pin.sym} 1280 610 0 1 {name=p74 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1280 640 0 1 {name=p75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 670 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 800 0 0 {name=p77 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 1280 770 0 1 {name=p78 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1280 800 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 830 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 960 0 0 {name=p81 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1280 930 0 1 {name=p82 sig_type=std_logic lab=VFR}
C {devices/lab_pin.sym} 1280 960 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 990 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 1120 0 0 {name=p85 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1280 1090 0 1 {name=p86 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1280 1120 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1150 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 1280 0 0 {name=p89 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=p90 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=p91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=p93 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=p94 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 0 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 30 0 1 {name=p96 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 1540 160 0 0 {name=p97 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1680 130 0 1 {name=p98 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 160 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 190 0 1 {name=p100 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1540 320 0 0 {name=p101 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1680 290 0 1 {name=p102 sig_type=std_logic lab=CDA}
C {devices/lab_pin.sym} 1680 320 0 1 {name=p103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 350 0 1 {name=p104 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1540 480 0 0 {name=p105 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1680 450 0 1 {name=p106 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 1680 480 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 510 0 1 {name=p108 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1540 640 0 0 {name=p109 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1680 610 0 1 {name=p110 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1680 640 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 670 0 1 {name=p112 sig_type=std_logic lab=VFR}
C {devices/lab_pin.sym} 1540 800 0 0 {name=p113 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1680 770 0 1 {name=p114 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1680 800 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 830 0 1 {name=p116 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1940 0 0 0 {name=p117 sig_type=std_logic lab=VFR}
C {devices/lab_pin.sym} 2080 -30 0 1 {name=p118 sig_type=std_logic lab=BTN}
C {devices/lab_pin.sym} 2080 0 0 1 {name=p119 sig_type=std_logic lab=BTN}
C {devices/lab_pin.sym} 2080 30 0 1 {name=p120 sig_type=std_logic lab=BAN}
C {devices/lab_pin.sym} 1940 160 0 0 {name=p121 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 2080 130 0 1 {name=p122 sig_type=std_logic lab=BTN}
C {devices/lab_pin.sym} 2080 160 0 1 {name=p123 sig_type=std_logic lab=BTN}
C {devices/lab_pin.sym} 2080 190 0 1 {name=p124 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1940 320 0 0 {name=p125 sig_type=std_logic lab=BAN}
C {devices/lab_pin.sym} 2080 290 0 1 {name=p126 sig_type=std_logic lab=BAN}
C {devices/lab_pin.sym} 2080 320 0 1 {name=p127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 350 0 1 {name=p128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 480 0 0 {name=p129 sig_type=std_logic lab=BAN}
C {devices/lab_pin.sym} 2080 450 0 1 {name=p130 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2080 480 0 1 {name=p131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 510 0 1 {name=p132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 640 0 0 {name=p133 sig_type=std_logic lab=VFR}
C {devices/lab_pin.sym} 2080 610 0 1 {name=p134 sig_type=std_logic lab=BTP}
C {devices/lab_pin.sym} 2080 640 0 1 {name=p135 sig_type=std_logic lab=BTP}
C {devices/lab_pin.sym} 2080 670 0 1 {name=p136 sig_type=std_logic lab=BAP}
C {devices/lab_pin.sym} 1940 800 0 0 {name=p137 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 2080 770 0 1 {name=p138 sig_type=std_logic lab=BTP}
C {devices/lab_pin.sym} 2080 800 0 1 {name=p139 sig_type=std_logic lab=BTP}
C {devices/lab_pin.sym} 2080 830 0 1 {name=p140 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1940 960 0 0 {name=p141 sig_type=std_logic lab=BAP}
C {devices/lab_pin.sym} 2080 930 0 1 {name=p142 sig_type=std_logic lab=BAP}
C {devices/lab_pin.sym} 2080 960 0 1 {name=p143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 990 0 1 {name=p144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 1120 0 0 {name=p145 sig_type=std_logic lab=BAP}
C {devices/lab_pin.sym} 2080 1090 0 1 {name=p146 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2080 1120 0 1 {name=p147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1150 0 1 {name=p148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 0 0 0 {name=p149 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2480 -30 0 1 {name=p150 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 2480 0 0 1 {name=p151 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 2480 30 0 1 {name=p152 sig_type=std_logic lab=CDA}
C {devices/lab_pin.sym} 2340 160 0 0 {name=p153 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2480 130 0 1 {name=p154 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 2480 160 0 1 {name=p155 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 2480 190 0 1 {name=p156 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 2340 320 0 0 {name=p157 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 2480 290 0 1 {name=p158 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 2480 320 0 1 {name=p159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 350 0 1 {name=p160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 -60 0 0 {name=p161 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2800 60 0 0 {name=p162 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2740 0 0 0 {name=p163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 140 0 0 {name=p164 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2800 260 0 0 {name=p165 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2740 200 0 0 {name=p166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 340 0 0 {name=p167 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2800 460 0 0 {name=p168 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2800 540 0 0 {name=p169 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2800 660 0 0 {name=p170 sig_type=std_logic lab=OUTN}
