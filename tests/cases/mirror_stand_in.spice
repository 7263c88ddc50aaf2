* A stand-in of the reference mirror with known ratios: each output copies IREF through a current-
* controlled current source, so the bench must read 1.012, 0.993, 0.2006 and 0.1990.
.subckt reference_mirror IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD VSS
vsense IREF input 0
rinput input VSS 1k
fsource_ir VDD SOURCE_IR vsense 1.012
fsink_ir SINK_IR VSS vsense 0.993
fsource_nir VDD SOURCE_NIR vsense 0.2006
fsink_nir SINK_NIR VSS vsense 0.1990
.ends
