# Written by sizing/size.tcl from sizing/plan.tcl and the device runs of every corner.
# make sizes takes a new copy; make checks that this file equals what hand sizing writes.

# OPERATING POINT AT TT
set bias(vref) 0.47
set bias(ir) 4.5e-07
set bias(nir) 9e-08
set bias(ip) 1.734e-06
set bias(gm_tail) 3.469e-06
set bias(vtune) 1.2917
set bias(follower) 3.4e-05
set bias(ota_pair) 8.8e-05

# TRIODE UNIT
set triode(device) nfet_01v8
set triode(w) 1.2
set triode(l) 4.8
set triode(units) 2

# GM-CELL PMOS SOURCES
set source(device) pfet_01v8
set source(w) 0.8
set source(l) 2.0
set source(units) 20
set source(m101_units) 20

# SOURCE FOLLOWERS
set follower(device) nfet_01v8
set follower(w) 5.0
set follower(l) 0.5
set follower(units) 2
set follower(body) source

# MATCHED PAIR TEST CELL
set pair(device) pfet_01v8
set pair(w) 5.0
set pair(l) 0.15
set pair(units) 2

# OTA INPUT PAIR
set ota(pair_units) 40

# UNIT MIM CAPACITOR
set capacitor(device) cap_mim_m3_1
set capacitor(w) 8.5
set capacitor(l) 8.5
set capacitor(c1_units) 4
set capacitor(cf_units) 4
set capacitor(cin_units) 4

# REFERENCE MIRROR
set mirror(n_device) nfet_01v8
set mirror(p_device) pfet_01v8
set mirror(w) 2.0
set mirror(l) 20.0
set mirror(cascode_w) 0.5
set mirror(cascode_l) 5.0
set mirror(bias_w) 0.5
set mirror(bias_l) 20.0
set mirror(ir_units) 10
set mirror(nir_units) 2
set mirror(bias_units) 2
set mirror(bias_feed_units) 4
