# Written by sizing/size.tcl from sizing/plan.tcl and the device runs of every corner.
# make sizes takes a new copy; make checks that this file equals what hand sizing writes.

# OPERATING POINT AT TT
set bias(vref) 0.47
set bias(ir) 4.5e-07
set bias(nir) 9e-08
set bias(ip) 1.733e-06
set bias(gm_tail) 3.465e-06
set bias(vtune) 1.2916
set bias(follower) 3.4e-05
set bias(ota_pair) 0.000124

# TRIODE UNIT
set triode(device) nfet_01v8
set triode(w) 1.2
set triode(l) 4.8
set triode(units) 2
set triode(prime_devices) 1

# GM-CELL PMOS SOURCES
set source(device) pfet_01v8
set source(w) 3.2
set source(l) 2.0
set source(units) 20
set source(m101_units) 20

# SOURCE FOLLOWERS
set follower(device) nfet_01v8
set follower(w) 5.0
set follower(l) 0.5
set follower(units) 2
set follower(body) source

# GM CELL
set gm(bias_l) 1.0
set gm(bias_units) 8
set gm(bias_w) 2.0
set gm(cmfb_compensation_units) 24
set gm(cmfb_l) 0.5
set gm(cmfb_load_l) 4.0
set gm(cmfb_load_w) 8.0
set gm(cmfb_mirror_l) 8.0
set gm(cmfb_mirror_w) 2.0
set gm(cmfb_tail_units) 1
set gm(cmfb_units) 4
set gm(cmfb_w) 27.0
set gm(cmfb_zero_l) 4.0
set gm(follower_sink_units) 22
set gm(pbias_l) 1.0
set gm(pbias_w) 8.0
set gm(tail_l) 2.0
set gm(tail_w) 2.0
set gm(tune_compensation_units) 12
set gm(tune_l) 0.5
set gm(tune_load_l) 4.0
set gm(tune_load_w) 8.0
set gm(tune_mirror_l) 1.0
set gm(tune_mirror_w) 8.0
set gm(tune_tail_units) 1
set gm(tune_tail_w) 4.0
set gm(tune_w) 4.0
set gm(tune_zero_l) 13.5

# MATCHED PAIR TEST CELL
set pair(device) pfet_01v8
set pair(w) 5.0
set pair(l) 0.15
set pair(units) 2

# OTA
set ota(pair_units) 40
set ota(ibias) 1.24e-05
set ota(midpoint_load) 3.91e-13
set ota(top_output_load) 1.301e-13
set ota(top_summing_load) 1.421e-13
set ota(averager_l) 500.0
set ota(averager_w) 0.35
set ota(bias_sink_units) 4
set ota(booster_l) 0.6
set ota(booster_load_l) 0.6
set ota(booster_load_w) 2.5
set ota(booster_tail_units) 2
set ota(booster_w) 20.0
set ota(bypass_side) 2.7
set ota(cmfb_diode_units) 4
set ota(cmfb_l) 0.15
set ota(cmfb_sink_units) 12
set ota(cmfb_tail_units) 8
set ota(cmfb_units) 8
set ota(cmfb_w) 20.0
set ota(load_cascode_units) 6
set ota(load_units) 6
set ota(ncascode_l) 0.35
set ota(ncascode_units) 4
set ota(ncascode_w) 6.0
set ota(pcascode_l) 0.25
set ota(pcascode_w) 5.0
set ota(reference_l) 2.0
set ota(reference_w) 2.0
set ota(sink_l) 0.5
set ota(sink_units) 4
set ota(sink_w) 10.0
set ota(source_l) 1.0
set ota(source_w) 10.0
set ota(startup_l) 20.0
set ota(startup_w) 0.42
set ota(tail_l) 1.0
set ota(tail_units) 20
set ota(tail_w) 10.0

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
