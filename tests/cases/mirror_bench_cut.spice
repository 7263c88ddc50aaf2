** reference mirror bench, cut off before its control section and .end
VDD VDD 0 {vdd}
V_IDD VDD VDD_DUT 0
I_IREF VDD IREF {ir}
x1 IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD_DUT 0 reference_mirror
V_SOURCE_IR SOURCE_IR 0 {drain}
V_SINK_IR SINK_IR 0 {drain}
V_SOURCE_NIR SOURCE_NIR 0 {summing}
V_SINK_NIR SINK_NIR 0 {summing}
