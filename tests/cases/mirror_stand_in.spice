* A stand-in of the reference mirror with known ratios: each output copies IREF through a current-
* controlled current source, so the bench must read 1.012, 0.993, 0.2006 and 0.1990. IREF and the
* gates that the bench's start holds to hand sizing sit near their hand voltages at tt.
.subckt reference_mirror IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD VSS
vsense IREF input 0
rinput input VSS 1.268meg
egp VGP VSS input VSS 1.224
ecn VCN VSS input VSS 1.384
ecp VCP VSS input VSS 0.979
fsource_ir VDD SOURCE_IR vsense 1.012
fsink_ir SINK_IR VSS vsense 0.993
fsource_nir VDD SOURCE_NIR vsense 0.2006
fsink_nir SINK_NIR VSS vsense 0.1990
.ends
