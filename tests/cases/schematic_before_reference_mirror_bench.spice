* Written by xschem from xschem/reference_mirror_bench.sch of commit f7c0d6e, the grid drawing before the redraw;
* the redrawn schematic must give the same devices on the same nets.
**.subckt reference_mirror_bench
XDUT IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD_DUT 0 reference_mirror
VDD VDD 0 {vdd}
V_IDD VDD VDD_DUT 0
I_REF VDD IREF {ir}
V_SOURCE_IR SOURCE_IR 0 {drain}
V_SINK_IR SINK_IR 0 {drain}
V_SOURCE_NIR SOURCE_NIR 0 {summing}
V_SINK_NIR SINK_NIR 0 {summing}
**** begin user architecture code

.param drain = drain_mid summing = summing_mid
.nodeset v(iref)={gate_n} v(xdut.vgp)={gate_p} v(xdut.vcn)={bias_n} v(xdut.vcp)={bias_p}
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
.endc

**** end user architecture code
**.ends
.end
