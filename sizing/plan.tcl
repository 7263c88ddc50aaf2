# TARGETS
# C1 equals Cf, and the loop forces C1/gm = N/f_clock; f_clock and the load come from the corners.
set target(c1) 0.6e-12
set target(n) 0.2
set target(tau) 32e-9
set target(follower_tau) 2e-9
# The OTA's pair takes the gm for its unity-gain frequency with a margin for the layout's wiring, whose
# capacitance costs about a fifth of it at the hot corners, for the top cell's wiring and for mismatch,
# which spreads the unity-gain frequency by about 3 % sigma through the bias branch. The margin is 1.75,
# which keeps every mismatch sample at the slowest crossing over 200 MHz on the extracted OTA (the OTA
# note, section Mismatch).
set target(ota_ugf) 200e6
set target(ota_ugf_margin) 1.75
set target(sweep) {0.5e-12 0.6e-12 0.7e-12}

# CHOICES
# VREF is the output common mode and the Gm-pair source. At 0.50 V no unit with a sweep change of 1 % or
# less keeps 0.20 V on the PMOS sources at ss, 125 C, so VREF sits at 0.47 V and the OTA output keeps
# 0.37 V at the bottom of its swing. I_R sets the swing 2*I_R/gm that offsets act on; hand sizing takes
# the largest step that keeps the M1 drain swing within its limit. N*I_R is sunk (-1) from the M1-side
# summing node and sourced (+1) into the M2-side node.
set choice(vref) 0.47
set choice(ir_step) 0.05e-6
set choice(ir_study) {0.5 1.0 2.0}
set choice(injection_m1) -1
set choice(injection_m2) 1
set choice(cin) 0.6e-12
set choice(output_swing) 0.1
set choice(fold_node) 0.25
set choice(ota_self_load) 0.1e-12
set choice(clock_gap) 2e-9
set choice(clock_advance) 1e-9
set choice(lock_floor) 0.1
set choice(lock_currents) {1e-6 5e-6}
set choice(paper_c1) {0.25e-12 0.5e-12 0.6e-12 0.75e-12 1.0e-12 1.1e-12}

# The OTA's CMFB holds its output common mode, and so VS, within cm_window of VREF (review case C3).
# The integrator holds its summing nodes at summing_node; summing_swing bounds what its amplifier lets
# them move while C1 dumps its charge.
set choice(cm_window) 0.015
set choice(summing_node) 0.8
set choice(summing_swing) 0.1

# The Gm cell's CMFB pair loads the averager's midpoint with one device of gm_cmfb_area at gm_cmfb_l,
# the area that the plan gives for 1 mV of sigma.
set choice(gm_cmfb_area) 54.0
set choice(gm_cmfb_l) 0.5

# TOP WIRING
# The top cell's wiring on each OTA output and summing node, which the ota bench carries. The plan's
# Layout section puts the triode array between the OTA and the Gm cell and the capacitor array beside
# it, so each net runs about route um on metal2 between VSS shields, from the OTA's exit across the
# triode array to the capacitor array's spine, and takes the port wiring of both arrays. The track takes
# the metal2 coefficients of the kit's Magic extraction rules: area and fringe to the substrate, and the
# sidewall to each shield at the least spacing. The port figures are the larger side's on the extracted
# arrays, rounded up to the fF, which a test holds within 5 %.
set top(route) 150.0
set top(track_width) 0.3
set top(area_cap) 17.5e-18
set top(fringe_cap) 37.76e-18
set top(sidewall_cap) 50.0e-18
set top(output_ports) {capacitor_array 80e-15 triode_array 23e-15}
set top(summing_ports) {capacitor_array 91e-15 triode_array 24e-15}

# LIMITS OF THE HEADROOM PLAN
set limit(source_vsd) 0.20
set limit(drain_swing) 0.030
set limit(ota_tail_vsd) 0.17
set limit(ota_output_low) 0.35
set limit(ratio_low) 0.45
set limit(ratio_high) 0.55
set limit(length_min) 3.0
set limit(area_low) 8.0
set limit(area_high) 12.0
set limit(ota_vds_margin) 0.05
set limit(averager) 2e6
# The start-up's MUP draws its current all the time, and MUS, which can sink the unit current, holds
# START a few mV over VSS against it, far under MUK's threshold. MUP may draw a tenth of the unit
# current or less at every corner, so that MUS holds START with a tenfold margin and the start-up costs
# under a tenth of a unit.
set limit(ota_startup_share) 0.1

# SHARE OF THE SPREAD ROW
# The stretch row holds the 3-sigma spread of tau over 30 samples at 5 %, a sigma of 1.67 %, and draws
# its samples at tt, where M101 against M1' takes about 1.2 % and the Gm cell's CMFB 0.64 %. The
# root-sum-square leaves the PMOS sources 0.97 %, so they may take 0.9 % at every corner. Each source
# device keeps W/L of 4 or more.
set limit(source_spread) 0.9
set limit(source_ratio_low) 4.0

# SHARE OF THE SWEEP ROW
# The hand model leaves out the OTA's gain and bandwidth and the switch and wiring capacitance, so the
# triode unit may take half of the change that the specification allows at tt.
set limit(sweep_share) 0.5

# TRIODE UNIT CANDIDATES
# Finger width and length; each device is two fingers, so that it can share the array's centre.
set triode(device) nfet_01v8
set triode(units) 2

# M1' is one device of the triode unit, as M1 is.
set triode(prime_devices) 1
set triode(candidates) {
    1.0 4.0
    1.1 4.0
    1.0 4.4
    1.1 4.4
    1.2 4.4
    1.1 4.8
    1.2 4.8
    1.3 4.8
    1.15 4.6
}

# GM-CELL PMOS SOURCES
# M1, M2 and M101 each take twenty units of one width at L 2 um; the narrowest candidate makes W/L 8,
# which keeps the source saturated at 0.22 V of VSD at ss, 125 C. The chop cancels the mismatch of M1's
# and M2's sources but not M101's, so hand sizing takes the narrowest width that keeps the sigma of tau
# from the sources within limit(source_spread) (review case C5). The count stays at twenty, an even
# count, since the Gm cell's schematic draws twenty units a source. M101's source takes the unit count
# that centres tau; one unit moves tau by about 3 %.
set source(device) pfet_01v8
set source(l) 2.0
set source(units) 20
set source(candidates) {0.8 1.6 2.4 3.2 4.0}
set source(m101_choices) {18 19 20 21 22 23}

# SOURCE FOLLOWERS
# The follower sits in an isolated p-well with its body on its source, because a body on VSS lowers its gain,
# and tau rises one for one with the follower gain's shortfall.
set follower(device) nfet_01v8
set follower(w) 5.0
set follower(l) 0.5
set follower(units) 2

# UNIT MIM CAPACITOR
# C1 and Cf are four units each, so that both share the array's centre and balance their second
# moments. The kit's area and perimeter coefficients come from a square of each probe side at tt.
set capacitor(device) cap_mim_m3_1
set capacitor(units) 4
set capacitor(probe_sides) {5.0 10.0}
set capacitor(grid) 0.01

# OTA INPUT PAIR
# The pair test cell keeps two units a device; the OTA's pair is ota_units of the same unit.
set pair(device) pfet_01v8
set pair(w) 5.0
set pair(l) 0.15
set pair(units) 2
set pair(ota_units) 40

# REFERENCE MIRROR
# IREF enters a cascoded NMOS mirror whose feed sets a cascoded PMOS mirror. An I_R device is ir_units
# of the mirror unit and an N*I_R device nir_units, so that every device has an even count and shares
# its group's centre. The cascode unit has the mirror unit's W/L, so input and outputs run at one current
# density. The cascode gates come from two diodes of bias_units of the narrow, long bias unit. The NMOS
# mirror feeds the PMOS diode through bias_feed_units mirror units, and a PMOS copy of bias_feed_units
# bias units feeds the NMOS diode, which keeps each mirror device a little over its VDSAT. The
# models that sign-off simulates with end at L = 20 um. The bias unit is 0.5 um wide because at
# W 0.42 um and L 20 um those models find no DC solution for an nfet with every terminal at 0 V at the
# ss corners, which is how the bias group's dummies sit.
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

# OTA
# A folded cascode: the PMOS pair folds into NMOS sinks, NMOS cascodes whose gates two boosters drive
# hold the folding nodes at the reference VFR, and cascoded PMOS sources load the outputs. Every current
# is a whole number of source units at the unit current, which IBIAS sets through one sink unit, so the
# pair's current fixes IBIAS. The tail's unit has sizes of its own, equal to the source unit's, so that
# a change of the tail alone stays in one place. Each sink is sink_units fixed units and cmfb_sink_units units under the
# CMFB, which at balance carry the same unit current; so sink_units + cmfb_sink_units equals half the
# tail's units plus the load's, and cmfb_tail_units is twice cmfb_diode_units.
# The averager's resistors set the OTA's gain together with its output resistance, and a small
# capacitor across each lets the common-mode loop cross over above the pole of the midpoint.
# The load cascodes' gate VBPC is a source unit's diode at bias_sink_units units of current, four
# rather than three, and the boosters' pairs are 20 um wide rather than 10 um, since on 30 mismatch
# samples at ss_cold the loads and the booster tails fell to 38 mV over VDSAT with three units and
# 10 um (the note OTA, section Mismatch).
set ota(source_w) 10.0
set ota(source_l) 1.0
set ota(tail_w) 10.0
set ota(tail_l) 1.0
set ota(tail_units) 20
set ota(load_units) 6
set ota(booster_tail_units) 2
set ota(cmfb_tail_units) 8
set ota(pcascode_w) 5.0
set ota(pcascode_l) 0.25
set ota(load_cascode_units) 6
set ota(sink_w) 10.0
set ota(sink_l) 0.5
set ota(sink_units) 4
set ota(cmfb_sink_units) 12
set ota(cmfb_diode_units) 4
set ota(bias_sink_units) 4
set ota(ncascode_w) 6.0
set ota(ncascode_l) 0.35
set ota(ncascode_units) 4
set ota(booster_w) 20.0
set ota(booster_l) 0.6
set ota(booster_load_w) 2.5
set ota(booster_load_l) 0.6
set ota(cmfb_w) 20.0
set ota(cmfb_l) 0.15
set ota(cmfb_units) 8
set ota(reference_w) 2.0
set ota(reference_l) 2.0
set ota(averager_w) 0.35
set ota(averager_l) 500.0
set ota(bypass_side) 2.7
# The bias branch has a stable state at zero current, in which V1 is low, MRC blocks IBIAS and VBP sits
# near VDD. A start-up pulls VBP down while V1 is low: the long PMOS MUP pulls its node START up, and MUS,
# a unit of the reference diode on V1, pulls START to VSS once the branch runs, which turns off MUK, a
# reference unit from VBP to VSS. MUP has the least W over L that the models reach, so that it draws
# under a tenth of the unit current at every corner.
set ota(startup_w) 0.42
set ota(startup_l) 20.0

# GM CELL
# Every bias of the Gm cell is a whole number of bias units at IBIAS over bias_units, one OTA unit
# current shared by eight units. The followers' sinks take the units that reach bias(follower). The CMFB
# pair is cmfb_units of cmfb_w at cmfb_l, the area that choice(gm_cmfb_area) gives for 1 mV of sigma,
# with its n-well on its tail. The VTUNE amplifier compares the V_cm follower's output, on two units,
# with the diode followers' outputs, on one unit each, so that it holds M101's drain at the M1/M2 common
# mode. Its pair is the low-threshold PMOS, since at ss_cold a pfet_01v8 pair at the followers' 0.55 V
# leaves its tail 0.09 V of VSD, and it is narrow enough to sit in moderate inversion, since a wide pair
# leaves its own VDS under 20 mV at ff_hot. Both amplifiers are symmetric OTAs with NMOS mirrors of
# cmfb_mirror or tune_mirror and a PMOS mirror of cmfb_load or tune_load to the output. Each loop is
# compensated by MiM units (cmfb_compensation_units or tune_compensation_units) from its amplifier's
# output to the other high impedance node, through an xhigh poly resistor of cmfb_zero_l or
# tune_zero_l, which sits above 1/gm of the PMOS sources and of M101 (the design review, case D3). The
# VTUNE amplifier's tail is half a PMOS bias unit wide, since at one unit its loop kept 36 degrees at
# ff_cold with REC high. The Gm CMFB loop takes 24 units, since the PMOS sources at 3.2 um a unit put
# four times the gate capacitance of 0.8 um on its amplifier's output, and with 12 units the loop kept
# 32 degrees at ff_cold with REC high.
set gm(tail_w) 2.0
set gm(tail_l) 2.0
set gm(bias_w) 2.0
set gm(bias_l) 1.0
set gm(bias_units) 8
set gm(pbias_w) 8.0
set gm(pbias_l) 1.0
set gm(follower_sink_units) 22
set gm(cmfb_tail_units) 1
set gm(cmfb_w) 27.0
set gm(cmfb_l) 0.5
set gm(cmfb_units) 4
set gm(cmfb_mirror_w) 2.0
set gm(cmfb_mirror_l) 8.0
set gm(cmfb_load_w) 8.0
set gm(cmfb_load_l) 4.0
set gm(cmfb_zero_l) 4.0
set gm(tune_tail_units) 1
set gm(tune_tail_w) 4.0
set gm(tune_w) 4.0
set gm(tune_l) 0.5
set gm(tune_load_w) 8.0
set gm(tune_load_l) 4.0
set gm(tune_mirror_w) 8.0
set gm(tune_mirror_l) 1.0
set gm(tune_zero_l) 13.5
set gm(cmfb_compensation_units) 24
set gm(tune_compensation_units) 12
