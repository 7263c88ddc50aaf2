v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {held bench} -1100 -860 0 0 0.6 0.6 {}
T {The runner defines vdd, vref, ibias, iref, c1, summing, c_top_output, c_top_summing and the starting points in
front of this bench and supplies the netlists of ota, gm_cell and reference_mirror. The coupler's network is
the ota bench's, with M1'p and M1'n on the Gm cell's VTUNE and the recovery gates on RECG, which R_PARK
holds at VREF as with REC low. The control section servos VF2 until the followers differ by the
integrator's balance, 2*N*I_R/(f_clock*C1), with the clock stopped.} -1100 -790 0 0 0.3 0.3 {}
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
N 330 -40 500 -40 {}
N 500 -380 500 -40 {}
N 220 -70 220 -40 {}
N 150 0 190 0 {}
N 190 0 220 0 {}
N 220 0 270 0 {}
N 330 0 540 0 {}
N 540 0 540 380 {}
N 220 0 220 70 {}
N 150 40 180 40 {}
N 180 40 180 200 {}
N 180 200 300 200 {}
N -1100 -60 -1100 -30 {}
N -950 -60 -950 -30 {}
N -800 -60 -800 -30 {}
N -650 -60 -650 -30 {}
N -650 30 -650 60 {}
C {devices/vsource.sym} -1100 0 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/ammeter.sym} 0 -220 0 0 {name=V_IDD savecurrent=false}
C {devices/isource.sym} -650 0 0 0 {name=I_BIAS value=\{ibias\}}
C {devices/vsource.sym} -950 0 0 0 {name=V_VREF value=\{vref\} savecurrent=false}
C {devices/vsource.sym} -800 0 0 0 {name=V_VF2 value=\{vf2_start\} savecurrent=false}
C {devices/vsource.sym} -500 -320 0 0 {name=V_INP value="dc \{vref\} ac 0.5" savecurrent=false}
C {devices/vsource.sym} -640 420 0 0 {name=V_INN value="dc \{vref\} ac -0.5" savecurrent=false}
C {ota.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} 300 -40 1 0 {name=V_PROBE_P value=0 savecurrent=false}
C {devices/vsource.sym} 300 0 1 0 {name=V_PROBE_N value=0 savecurrent=false}
C {devices/isource.sym} 220 -100 0 0 {name=I_PROBE_P value=0}
C {devices/isource.sym} 220 100 2 0 {name=I_PROBE_N value=0}
C {devices/capa.sym} 600 -320 0 0 {name=C_LOAD_P value=\{cload\} m=1}
C {devices/capa.sym} 600 440 0 0 {name=C_LOAD_N value=\{cload\} m=1}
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
mult="tcleval([sizes::value triode prime_devices])"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 40 450 0 0 {name=M1N[1:0]
L="tcleval([sizes::value triode l])"
W="tcleval([sizes::value triode w])"
nf=1
mult="tcleval([sizes::value triode prime_devices])"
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
C {devices/code.sym} -1100 1500 0 0 {name=CONTROL only_toplevel=false value=".param rpark=1 rtie=1e12
* The runner's first operating point, with the OTA's schematic, starts from hand sizing's drains,
* VTUNE and gate of the PMOS sources, since a start far from them can leave the Gm cell's loops on a
* state outside the rails, and from hand sizing's gates of the reference mirror, without which it goes
* to gmin stepping. The runner then starts the servo from that solution instead.
.nodeset v(outp)=\{vref\} v(outn)=\{vref\} v(sump)=\{vref\} v(sumn)=\{vref\} v(mid)=\{vref\} v(vs)=\{vref\}
+ v(vtune)=\{vtune_start\} v(drain1)=\{drain1_start\} v(drain2)=\{drain2_start\}
+ v(xgm.drain101)=\{(drain1_start+drain2_start)/2\} v(xgm.vpg)=\{gate_start\} v(xgm.zeroc)=\{gate_start\} v(xgm.zerot)=\{vtune_start\}
+ v(iref)=\{mirror_gate_n\} v(xmirror.vgp)=\{mirror_gate_p\} v(xmirror.vcn)=\{mirror_bias_n\} v(xmirror.vcp)=\{mirror_bias_p\}
* A shunt of 1 TOhm on every node lets gmin stepping pass the poly resistors' body models, whose
* expressions overflow when a floating node runs away. It draws 1.5 pA at the most, against 90 nA of N*I_R.
.option rshunt=1e12
.csparam fclk = fclk
.csparam c1 = c1
.csparam bias_current = ibias
.csparam vdd = vdd
.csparam vf2_start = vf2_start
.control
set num_threads=1
* Servo on VF2 by the secant method: the followers differ by 2*N*I_R/(f_clock*C1) at balance, with
* the N*I_R that the mirror's outputs carry. Each point is reached by a DC sweep in steps of 10 mV at
* most from the first VF2, where the nodesets hold the solution, because an operating point solved
* afresh at another VF2 can fall into gmin stepping and a state of the Gm cell's loops off the rails.
let point = vector(2)
let error = vector(2)
let value = vf2_start
let reached = vf2_start
let steps = 0
let converged = 0
let slope = 0
while steps < 14
  let distance = value-vf2_start
  let count = ceil(abs(distance)/0.01)
  if count < 1
    let count = 1
  end
  let increment = distance/count
  if abs(increment) < 1e-6
    let increment = 1e-6
  end
* The sweep ends half a step past the target, since a sweep that ends on it can drop its last point
  let stop = value+increment/2
  dc v_vf2 $&vf2_start $&stop $&increment
  let swept = v(vf2)
  let errors = v(follower1)-v(follower2)-(abs(i(v_sink_nir))+abs(i(v_source_nir)))/(fclk*c1)
  let point[0] = point[1]
  let error[0] = error[1]
  let last = length(swept)-1
  if last > 0
    let reached = swept[last]
    let error[1] = errors[last]
  else
    let reached = swept
    let error[1] = errors
  end
  let point[1] = reached
  let steps = steps+1
  if abs(error[1]) < 1e-6
    let converged = 1
    break
  end
  if steps = 1
    let value = reached+0.01
  else
    let slope = (error[1]-error[0])/(point[1]-point[0])
    if slope = 0
      break
    end
    let value = point[1]-error[1]/slope
  end
* Steps of 50 mV at most keep the secant on the branch of the first VF2
  if value > reached+0.05
    let value = reached+0.05
  end
  if value < reached-0.05
    let value = reached-0.05
  end
  if value < 0.3
    let value = 0.3
  end
  if value > 1.2
    let value = 1.2
  end
end
echo servo_converged = $&converged
echo servo_iterations = $&steps
echo vf2 = $&reached
wrnodev balance.ic
* HELD POINT
op
let vs_error_mv = 1000*(v(vs)-v(mid))
let m101_drain_error_mv = 1000*(v(xgm.drain101)-(v(drain1)+v(drain2))/2)
let balance_mv = 1000*(v(follower1)-v(follower2))
let vtune = v(vtune)
let drain1 = v(drain1)
let drain2 = v(drain2)
let drain101 = v(xgm.drain101)
let idd_ua = 1e6*(i(v_idd_gm)+bias_current)
echo vs_error_mv = $&vs_error_mv
echo m101_drain_error_mv = $&m101_drain_error_mv
echo balance_mv = $&balance_mv
echo vtune = $&vtune
echo vdd = $&vdd
echo drain1 = $&drain1
echo drain2 = $&drain2
echo drain101 = $&drain101
echo idd_ua = $&idd_ua
* Gain at two frequencies well below the pole, for its fit
ac lin 3 0.5e6 1.5e6
let frequencies = real(frequency)
let gain = v(outp)-v(outn)
let real_part = real(gain)
let imaginary_part = imag(gain)
let h0_f = frequencies[0]
let h0_re = real_part[0]
let h0_im = imaginary_part[0]
let h1_f = frequencies[1]
let h1_re = real_part[1]
let h1_im = imaginary_part[1]
echo h0_f = $&h0_f
echo h0_re = $&h0_re
echo h0_im = $&h0_im
echo h1_f = $&h1_f
echo h1_re = $&h1_re
echo h1_im = $&h1_im
.endc"}
C {devices/lab_pin.sym} 0 -160 0 1 {name=n1 sig_type=std_logic lab=VDD_DUT}
C {devices/lab_pin.sym} 0 -280 0 1 {name=n2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -190 20 0 0 {name=n3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -190 60 0 0 {name=n4 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -260 -300 0 0 {name=n5 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} -220 300 0 1 {name=n6 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 140 -450 0 1 {name=n7 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 340 -450 0 1 {name=n8 sig_type=std_logic lab=RECG}
C {devices/lab_pin.sym} 540 -450 0 1 {name=n9 sig_type=std_logic lab=RECG}
C {devices/lab_pin.sym} -500 -380 0 0 {name=n10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -100 -520 0 1 {name=n11 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 700 -380 0 1 {name=n12 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 450 0 0 {name=n13 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 180 450 0 0 {name=n14 sig_type=std_logic lab=RECG}
C {devices/lab_pin.sym} 380 450 0 0 {name=n15 sig_type=std_logic lab=RECG}
C {devices/lab_pin.sym} -500 380 0 0 {name=n16 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -100 520 0 1 {name=n17 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 700 380 0 1 {name=n18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 -130 0 1 {name=n19 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 -40 0 1 {name=n20 sig_type=std_logic lab=OTAP}
C {devices/lab_pin.sym} 190 0 0 0 {name=n21 sig_type=std_logic lab=OTAN}
C {devices/lab_pin.sym} 300 200 0 1 {name=n22 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -1100 -60 0 1 {name=n23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -950 -60 0 1 {name=n24 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -800 -60 0 1 {name=n25 sig_type=std_logic lab=VF2}
C {devices/lab_pin.sym} -650 -60 0 1 {name=n26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -650 60 0 1 {name=n27 sig_type=std_logic lab=IBIAS}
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
C {devices/gnd.sym} 220 130 0 0 {name=g16 lab=0}
C {devices/gnd.sym} -1100 30 0 0 {name=g18 lab=0}
C {devices/gnd.sym} -950 30 0 0 {name=g19 lab=0}
C {devices/gnd.sym} -800 30 0 0 {name=g20 lab=0}
C {devices/ammeter.sym} -1100 1000 0 0 {name=V_IDD_GM savecurrent=false}
N -1100 940 -1100 970 {}
N -1100 1030 -1100 1060 {}
C {devices/lab_pin.sym} -1100 940 0 1 {name=n101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1100 1060 0 1 {name=n102 sig_type=std_logic lab=VDD_GM}
C {devices/isource.sym} -950 1000 0 0 {name=I_BIAS_GM value=\{ibias\}}
N -950 940 -950 970 {}
N -950 1030 -950 1060 {}
C {devices/lab_pin.sym} -950 940 0 1 {name=n103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -950 1060 0 1 {name=n104 sig_type=std_logic lab=IBIAS_GM}
C {devices/isource.sym} -800 1000 0 0 {name=I_REF value=\{iref\}}
N -800 940 -800 970 {}
N -800 1030 -800 1060 {}
C {devices/lab_pin.sym} -800 940 0 1 {name=n105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -800 1060 0 1 {name=n106 sig_type=std_logic lab=IREF}
C {devices/vsource.sym} -650 1000 0 0 {name=V_SOURCE_NIR value=\{summing\} savecurrent=false}
N -650 940 -650 970 {}
N -650 1030 -650 1060 {}
C {devices/lab_pin.sym} -650 940 0 1 {name=n107 sig_type=std_logic lab=SOURCE_NIR}
C {devices/gnd.sym} -650 1060 0 0 {name=g108 lab=0}
C {devices/vsource.sym} -500 1000 0 0 {name=V_SINK_NIR value=\{summing\} savecurrent=false}
N -500 940 -500 970 {}
N -500 1030 -500 1060 {}
C {devices/lab_pin.sym} -500 940 0 1 {name=n109 sig_type=std_logic lab=SINK_NIR}
C {devices/gnd.sym} -500 1060 0 0 {name=g110 lab=0}
C {devices/res.sym} -350 1000 0 0 {name=R_PARK value=\{rpark\} m=1}
N -350 940 -350 970 {}
N -350 1030 -350 1060 {}
C {devices/lab_pin.sym} -350 940 0 1 {name=n111 sig_type=std_logic lab=RECG}
C {devices/lab_pin.sym} -350 1060 0 1 {name=n112 sig_type=std_logic lab=VREF}
C {devices/res.sym} -200 1000 0 0 {name=R_TIE value=\{rtie\} m=1}
N -200 940 -200 970 {}
N -200 1030 -200 1060 {}
C {devices/lab_pin.sym} -200 940 0 1 {name=n113 sig_type=std_logic lab=RECG}
C {devices/lab_pin.sym} -200 1060 0 1 {name=n114 sig_type=std_logic lab=VTUNE}
C {reference_mirror.sym} 100 1050 0 0 {name=XMIRROR}
N -50 1010 -90 1010 {}
C {devices/lab_pin.sym} -90 1010 0 0 {name=n115 sig_type=std_logic lab=IREF}
N 250 990 290 990 {}
C {devices/lab_pin.sym} 290 990 0 1 {name=n116 sig_type=std_logic lab=DRAIN1}
N 250 1030 290 1030 {}
C {devices/lab_pin.sym} 290 1030 0 1 {name=n117 sig_type=std_logic lab=DRAIN2}
N 250 1070 290 1070 {}
C {devices/lab_pin.sym} 290 1070 0 1 {name=n118 sig_type=std_logic lab=SOURCE_NIR}
N 250 1110 290 1110 {}
C {devices/lab_pin.sym} 290 1110 0 1 {name=n119 sig_type=std_logic lab=SINK_NIR}
N 100 930 100 890 {}
C {devices/lab_pin.sym} 100 890 0 1 {name=n120 sig_type=std_logic lab=VDD}
N 100 1170 100 1210 {}
C {devices/gnd.sym} 100 1210 0 0 {name=g121 lab=0}
C {gm_cell.sym} 700 1050 0 0 {name=XGM}
N 510 970 470 970 {}
C {devices/lab_pin.sym} 470 970 0 0 {name=n122 sig_type=std_logic lab=IBIAS_GM}
N 510 1010 470 1010 {}
C {devices/lab_pin.sym} 470 1010 0 0 {name=n123 sig_type=std_logic lab=VF2}
N 510 1050 470 1050 {}
C {devices/lab_pin.sym} 470 1050 0 0 {name=n124 sig_type=std_logic lab=MID}
N 510 1090 470 1090 {}
C {devices/lab_pin.sym} 470 1090 0 0 {name=n125 sig_type=std_logic lab=DRAIN1}
N 510 1130 470 1130 {}
C {devices/lab_pin.sym} 470 1130 0 0 {name=n126 sig_type=std_logic lab=DRAIN2}
N 890 970 930 970 {}
C {devices/lab_pin.sym} 930 970 0 1 {name=n127 sig_type=std_logic lab=VS}
N 890 1010 930 1010 {}
C {devices/lab_pin.sym} 930 1010 0 1 {name=n128 sig_type=std_logic lab=VTUNE}
N 890 1050 930 1050 {}
C {devices/lab_pin.sym} 930 1050 0 1 {name=n129 sig_type=std_logic lab=FOLLOWER1}
N 890 1090 930 1090 {}
C {devices/lab_pin.sym} 930 1090 0 1 {name=n130 sig_type=std_logic lab=FOLLOWER2}
N 890 1130 930 1130 {}
C {devices/lab_pin.sym} 930 1130 0 1 {name=n131 sig_type=std_logic lab=VCM}
N 700 890 700 850 {}
C {devices/lab_pin.sym} 700 850 0 1 {name=n132 sig_type=std_logic lab=VDD_GM}
N 700 1210 700 1250 {}
C {devices/gnd.sym} 700 1250 0 0 {name=g133 lab=0}
