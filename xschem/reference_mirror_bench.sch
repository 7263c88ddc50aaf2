v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference_mirror bench} -500 -480 0 0 0.6 0.6 {}
T {The runner defines ir, drain_low, drain_mid, drain_high, summing_low, summing_mid, summing_high and vdd
in front of this bench and supplies the netlist of reference_mirror. The output sources start at
drain_mid and summing_mid.} -500 -420 0 0 0.3 0.3 {}
N 0 -170 0 -150 {}
N 0 -150 0 -120 {}
N 0 -260 0 -230 {}
N 0 120 0 160 {}
N -300 -160 -300 -130 {}
N -300 -70 -300 -40 {}
N -300 -40 -220 -40 {}
N -220 -40 -150 -40 {}
N 150 -60 300 -60 {}
N 300 -60 300 170 {}
N 150 -20 440 -20 {}
N 440 -20 440 170 {}
N 150 20 580 20 {}
N 580 20 580 170 {}
N 150 60 720 60 {}
N 720 60 720 170 {}
N -500 -60 -500 -30 {}
C {reference_mirror.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -500 0 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/ammeter.sym} 0 -200 0 0 {name=V_IDD savecurrent=false}
C {devices/isource.sym} -300 -100 0 0 {name=I_REF value=\{ir\}}
C {devices/vsource.sym} 300 200 0 0 {name=V_SOURCE_IR value=\{drain\} savecurrent=false}
C {devices/vsource.sym} 440 200 0 0 {name=V_SINK_IR value=\{drain\} savecurrent=false}
C {devices/vsource.sym} 580 200 0 0 {name=V_SOURCE_NIR value=\{summing\} savecurrent=false}
C {devices/vsource.sym} 720 200 0 0 {name=V_SINK_NIR value=\{summing\} savecurrent=false}
C {devices/code.sym} -500 400 0 0 {name=CONTROL only_toplevel=false value=".param drain = drain_mid summing = summing_mid
* The mirror's gates start from hand sizing's, since from no start ngspice went to gmin stepping at
* most corners. The runner puts hand sizing's gates in place of these and holds the solution to them.
.nodeset v(iref)=\{gate_n\} v(xdut.vgp)=\{gate_p\} v(xdut.vcn)=\{bias_n\} v(xdut.vcp)=\{bias_p\}
.csparam ir = ir
.csparam drain_low = drain_low
.csparam drain_mid = drain_mid
.csparam drain_high = drain_high
.csparam summing_low = summing_low
.csparam summing_mid = summing_mid
.csparam summing_high = summing_high
.control
set num_threads=1
set points = ( low mid high )
foreach index 1 2 3
  set point = $points[$index]
  if $index = 1
    alterparam drain = $&drain_low
    alterparam summing = $&summing_low
  end
  if $index = 2
    alterparam drain = $&drain_mid
    alterparam summing = $&summing_mid
  end
  if $index = 3
    alterparam drain = $&drain_high
    alterparam summing = $&summing_high
  end
  reset
  op
  let ratio_source_ir = i(v_source_ir)/ir
  let ratio_sink_ir = -i(v_sink_ir)/ir
  let ratio_source_nir = i(v_source_nir)/ir
  let ratio_sink_nir = -i(v_sink_nir)/ir
  let supply = i(v_idd)*1e6
  echo drain_$point = $&v(source_ir)
  echo summing_$point = $&v(sink_nir)
  echo source_ir_$point = $&ratio_source_ir
  echo sink_ir_$point = $&ratio_sink_ir
  echo source_nir_$point = $&ratio_source_nir
  echo sink_nir_$point = $&ratio_sink_nir
  echo idd_ua_$point = $&supply
end
.endc"}
C {devices/lab_pin.sym} 0 -150 0 1 {name=n1 sig_type=std_logic lab=VDD_DUT}
C {devices/lab_pin.sym} 0 -260 0 1 {name=n2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 -160 0 1 {name=n3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -40 0 1 {name=n4 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 300 -60 0 1 {name=n5 sig_type=std_logic lab=SOURCE_IR}
C {devices/lab_pin.sym} 440 -20 0 1 {name=n6 sig_type=std_logic lab=SINK_IR}
C {devices/lab_pin.sym} 580 20 0 1 {name=n7 sig_type=std_logic lab=SOURCE_NIR}
C {devices/lab_pin.sym} 720 60 0 1 {name=n8 sig_type=std_logic lab=SINK_NIR}
C {devices/lab_pin.sym} -500 -60 0 1 {name=n9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 160 0 0 {name=g1 lab=0}
C {devices/gnd.sym} 300 230 0 0 {name=g2 lab=0}
C {devices/gnd.sym} 440 230 0 0 {name=g3 lab=0}
C {devices/gnd.sym} 580 230 0 0 {name=g4 lab=0}
C {devices/gnd.sym} 720 230 0 0 {name=g5 lab=0}
C {devices/gnd.sym} -500 30 0 0 {name=g6 lab=0}
