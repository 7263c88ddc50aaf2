namespace eval sizing {}

# MODEL HEADER
# The kit's own corner files, included as its model library does for each section, so that any process
# can be paired with any res and cap corner.
proc sizing::model_header {kit corner} {
    if {$kit ne "sky130"} {
        error "sizing: kit $kit is not on this machine"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech ngspice]
    set process [dict get $corner process]
    set passives [format {res_%s__cap_%s} [dict get $corner res] [dict get $corner cap]]
    set files [list \
        [file join $models corners $process.spice] \
        [file join $models r+c $passives.spice] \
        [file join $models r+c ${passives}__lin.spice] \
        [file join $models corners $process specialized_cells.spice]]
    foreach path $files {
        if {![file isfile $path]} {
            error "sizing: the kit file $path is missing"
        }
    }
    set text ".param mc_mm_switch=0\n.param mc_pr_switch=0\n"
    foreach path $files {
        append text ".include \"$path\"\n"
    }
    return $text
}

# Instances of one device, one line a unit.
proc sizing::instances {name device units w l d g s b} {
    set text ""
    for {set unit 1} {$unit <= $units} {incr unit} {
        append text "x${name}_$unit $d $g $s $b sky130_fd_pr__$device w=$w l=$l\n"
    }
    return $text
}

# DEVICE TABLE DECK
# One run for a corner, in four analyses.
# First, a gate sweep from VREF to VDD with the sources at VREF: each triode candidate as a diode and as a
# triode device at VDS = +1 mV and -1 mV, the source follower with its body on VSS and on its source, and
# one finger of the OTA input pair with its source on the sweep and its gate at VREF.
# Second, one unit of each candidate width of the Gm-cell PMOS source over VSG and VSD.
# Third, the OTA's folding-node reference, the VDSAT of its sink and cascode units and the voltages of
# its bias nodes over the unit current, the reference mirror's units as diodes over their current, then
# the averager's resistance and the current of the OTA's start-up pull-up.
# Fourth, the capacitance of a square MiM capacitor of each probe side and the gate capacitance of a
# PMOS device of the Gm cell's CMFB pair, on in strong inversion, at 1 MHz.
proc sizing::deck {kit corner plan} {
    set vdd [dict get $corner vdd]
    set vref [dict get $plan choice vref]
    set triode [dict get $plan triode]
    set units [dict get $triode units]
    set nfet [dict get $triode device]

    set text "* device tables of corner [dict get $corner name]\n"
    append text [sizing::model_header $kit $corner]
    append text ".temp [dict get $corner temp]\n"
    append text "vs s 0 $vref\nvg g 0 $vref\nvsup sup 0 $vdd\n"

    set saves {}
    set index 0
    foreach {w l} [dict get $triode candidates] {
        incr index
        append text "vd$index d$index g 0\n"
        append text [sizing::instances d$index $nfet $units $w $l d$index g s 0]
        append text "vp$index p$index s 0.001\n"
        append text [sizing::instances p$index $nfet $units $w $l p$index g s 0]
        append text "vn$index n$index s -0.001\n"
        append text [sizing::instances n$index $nfet $units $w $l n$index g s 0]
        lappend saves i(vd$index) i(vp$index) i(vn$index)
        foreach key {gm gds} {
            lappend saves [sizing::parameter d$index $nfet $key]
        }
        foreach key {cgg csd vth} {
            lappend saves [sizing::parameter p$index $nfet $key]
        }
    }

    set follower [dict get $plan follower]
    set device [dict get $follower device]
    foreach {name body} {fa 0 fb s} {
        append text [sizing::instances $name $device [dict get $follower units] \
            [dict get $follower w] [dict get $follower l] sup g s $body]
        foreach key {id gm gmbs gds} {
            lappend saves [sizing::parameter $name $device $key]
        }
    }

    set pair [dict get $plan pair]
    set device [dict get $pair device]
    append text "vfold fold 0 [dict get $plan choice fold_node]\n"
    append text [sizing::instances pair $device 1 [dict get $pair w] [dict get $pair l] fold s g g]
    foreach key {id gm} {
        lappend saves [sizing::parameter pair $device $key]
    }

    set source [dict get $plan source]
    set device [dict get $source device]
    append text "vsg sup sg 0.5\nvsd sup sd 0.3\n"
    set source_saves [list v(sg) v(sd)]
    set index 0
    foreach w [dict get $source candidates] {
        incr index
        append text [sizing::instances src$index $device 1 $w [dict get $source l] sd sg sup sup]
        foreach key {id gds vdsat gm} {
            lappend source_saves [sizing::parameter src$index $device $key]
        }
    }

    # OTA bias and headroom: the reference diode and the low-voltage stack that sets the folding node,
    # both at the unit current, a cascode unit as a diode at its share of the folding current, once on
    # ground and once with its source on the stack's VFR, the PMOS bias as the OTA draws it (VBPC a
    # source unit's diode that bias_sink_units sink units on the stack's gate feed, and VBP a source
    # unit under its cascode at the unit current), the averager's resistor, the start-up's MUP as the
    # running OTA holds it, and a PMOS device of the Gm cell's CMFB pair area with source and drain tied.
    set ota [dict get $plan ota]
    append text "iunit 0 vu 4e-6\nvunit vu v1 0\n"
    append text "xref v1 v1 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $ota reference_w] l=[dict get $ota reference_l]\n"
    append text "fstack 0 rb vunit 1\n"
    append text "xcas rb v1 vfr 0 sky130_fd_pr__nfet_01v8 w=[dict get $ota ncascode_w] l=[dict get $ota ncascode_l]\n"
    append text "xsink_1 vfr rb 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $ota sink_w] l=[dict get $ota sink_l]\n"
    set share [expr {double([dict get $ota load_units]) / [dict get $ota ncascode_units]}]
    append text "fcascode 0 cd vunit $share\n"
    append text "xcd_1 cd cd 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $ota ncascode_w] l=[dict get $ota ncascode_l]\n"
    append text "efold cfold 0 vfr 0 1\nfgate 0 cgate vunit $share\n"
    append text "xcg_1 cgate cgate cfold 0 sky130_fd_pr__nfet_01v8 w=[dict get $ota ncascode_w] l=[dict get $ota ncascode_l]\n"
    append text "fbias_p bp 0 vunit 1\n"
    append text "xpd_1 zp bp sup sup sky130_fd_pr__pfet_01v8 w=[dict get $ota source_w] l=[dict get $ota source_l]\n"
    append text "xpdc_1 bp bpc zp sup sky130_fd_pr__pfet_01v8 w=[dict get $ota pcascode_w] l=[dict get $ota pcascode_l]\n"
    append text "xpc_1 bpc bpc sup sup sky130_fd_pr__pfet_01v8 w=[dict get $ota source_w] l=[dict get $ota source_l]\n"
    append text [sizing::instances nc nfet_01v8 [dict get $ota bias_sink_units] [dict get $ota sink_w] [dict get $ota sink_l] bpc rb 0 0]
    append text "vres res 0 1\n"
    append text "xres res 0 0 sky130_fd_pr__res_xhigh_po w=[dict get $ota averager_w] l=[dict get $ota averager_l]\n"
    # MUP's drain sits at 20 mV, just above the few mV at which MUS holds START in the running OTA, since
    # at L 20 um MUP is far into saturation and its current moves by under 0.1 % over that range.
    append text "vstart start 0 0.02\n"
    append text "xstartup start 0 sup sup sky130_fd_pr__pfet_01v8 w=[dict get $ota startup_w] l=[dict get $ota startup_l]\n"
    set cmfb_l [dict get $plan choice gm_cmfb_l]
    # Two fingers, since one device of the whole area at this length is wider than the models reach.
    set cmfb_w [format %.3f [expr {[dict get $plan choice gm_cmfb_area] / $cmfb_l / 2.0}]]
    append text "vcmfb cg 0 dc [expr {[dict get $plan choice vref] - 1.5}] ac 1\nvcmfb_side cs 0 [dict get $plan choice vref]\n"
    append text [sizing::instances cmfb pfet_01v8 2 $cmfb_w $cmfb_l cs cg cs sup]
    set ota_saves [list v(v1) v(vfr) [sizing::parameter sink nfet_01v8 vdsat] [sizing::parameter cd nfet_01v8 vdsat] \
        v(rb) v(bp) v(bpc) v(cgate)]

    # Reference mirror: a mirror unit and a bias unit of each type as diodes at one current, which the
    # sweep takes over every unit's current in the mirror.
    set mirror [dict get $plan mirror]
    append text "imirror 0 mi 10e-9\nvmirror mi mgn 0\n"
    append text [sizing::instances mgn [dict get $mirror n_device] 1 [dict get $mirror w] [dict get $mirror l] mgn mgn 0 0]
    append text "fmgp mgp 0 vmirror 1\n"
    append text [sizing::instances mgp [dict get $mirror p_device] 1 [dict get $mirror w] [dict get $mirror l] mgp mgp sup sup]
    append text "fmbn 0 mbn vmirror 1\n"
    append text [sizing::instances mbn [dict get $mirror n_device] 1 [dict get $mirror bias_w] [dict get $mirror bias_l] mbn mbn 0 0]
    append text "fmbp mbp 0 vmirror 1\n"
    append text [sizing::instances mbp [dict get $mirror p_device] 1 [dict get $mirror bias_w] [dict get $mirror bias_l] mbp mbp sup sup]
    set mirror_saves {v(mgn) v(mgp) v(mbn) v(mbp)}

    lassign [dict get $plan capacitor probe_sides] small large
    append text "xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w=$large l=$large\nvcap cap 0 dc 0 ac 1\n"
    append text "xsmall small 0 sky130_fd_pr__cap_mim_m3_1 w=$small l=$small\nvsmall small 0 dc 0 ac 1\n"

    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "save [join [concat $saves $source_saves $ota_saves $mirror_saves] " "] i(vcap) i(vsmall) i(vres) i(vstart) i(vcmfb)\n"
    append text "dc vg $vref $vdd 0.001\nwrdata gate.txt [join $saves " "]\n"
    append text "dc vsg 0.3 [format %.3f [expr {$vdd - 0.1}]] 0.004 vsd 0.05 [format %.2f [expr {$vdd - 0.6}]] 0.02\n"
    append text "wrdata source.txt [join $source_saves " "]\n"
    append text "dc iunit 4e-6 24e-6 0.1e-6\nwrdata ota.txt [join $ota_saves " "]\n"
    append text "dc imirror 5e-9 1e-6 1e-9\nwrdata mirror.txt [join $mirror_saves " "]\n"
    append text "op\nlet averager = 1/abs(i(vres))\necho \"averager = \$&averager\" > ota_values.txt\n"
    append text "let startup_pull = abs(i(vstart))\necho \"startup_pull = \$&startup_pull\" >> ota_values.txt\n"
    append text "ac lin 1 1e6 1e6\nlet mim = abs(imag(vcap#branch))/(2*pi*1e6)\necho \"mim = \$&mim\" > mim.txt\n"
    append text "let gm_cmfb = abs(imag(vcmfb#branch))/(2*pi*1e6)\necho \"gm_cmfb = \$&gm_cmfb\" >> ota_values.txt\n"
    append text "let mim_small = abs(imag(vsmall#branch))/(2*pi*1e6)\necho \"mim_small = \$&mim_small\" >> mim.txt\n"
    append text ".endc\n.end\n"
    return $text
}
