v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The runner defines ir, drain_low, drain_mid, drain_high, summing_low, summing_mid, summing_high and vdd
in front of this bench and supplies the netlist of reference_mirror. The output sources start at
drain_mid and summing_mid.} 0 -380 0 0 0.3 0.3 {}
C {reference_mirror.sym} 660 0 0 0 {name=XDUT}
C {devices/vsource.sym} 40 0 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/ammeter.sym} 200 0 0 0 {name=V_IDD savecurrent=false}
C {devices/isource.sym} 360 0 0 0 {name=I_REF value=\{ir\}}
C {devices/vsource.sym} 1100 0 0 0 {name=V_SOURCE_IR value=\{drain\} savecurrent=false}
C {devices/vsource.sym} 1260 0 0 0 {name=V_SINK_IR value=\{drain\} savecurrent=false}
C {devices/vsource.sym} 1420 0 0 0 {name=V_SOURCE_NIR value=\{summing\} savecurrent=false}
C {devices/vsource.sym} 1580 0 0 0 {name=V_SINK_NIR value=\{summing\} savecurrent=false}
C {devices/code.sym} 40 200 0 0 {name=CONTROL only_toplevel=false value=".param drain = drain_mid summing = summing_mid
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
C {devices/lab_pin.sym} 40 -30 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 40 30 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=p3 sig_type=std_logic lab=VDD_DUT}
C {devices/lab_pin.sym} 360 -30 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 30 0 0 {name=p5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 510 -40 0 0 {name=p6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 660 -120 0 0 {name=p7 sig_type=std_logic lab=VDD_DUT}
C {devices/gnd.sym} 660 120 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 810 -60 0 1 {name=p8 sig_type=std_logic lab=SOURCE_IR}
C {devices/lab_pin.sym} 810 -20 0 1 {name=p9 sig_type=std_logic lab=SINK_IR}
C {devices/lab_pin.sym} 810 20 0 1 {name=p10 sig_type=std_logic lab=SOURCE_NIR}
C {devices/lab_pin.sym} 810 60 0 1 {name=p11 sig_type=std_logic lab=SINK_NIR}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=p12 sig_type=std_logic lab=SOURCE_IR}
C {devices/gnd.sym} 1100 30 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=p13 sig_type=std_logic lab=SINK_IR}
C {devices/gnd.sym} 1260 30 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=p14 sig_type=std_logic lab=SOURCE_NIR}
C {devices/gnd.sym} 1420 30 0 0 {name=l5 lab=0}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=p15 sig_type=std_logic lab=SINK_NIR}
C {devices/gnd.sym} 1580 30 0 0 {name=l6 lab=0}
