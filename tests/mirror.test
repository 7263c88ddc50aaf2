source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project characterise mirror.tcl]

set program [file join $project characterise mirror.tcl]
set bench [file join $project build bench reference_mirror_bench.spice]
set schematic [file join $project build netlist reference_mirror.spice]
set points_file [file join $project build sizing points.tcl]
set sizes_file [file join $project sizing sizes.tcl]
set runs [file join $project build decks mirror]
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]

# A model header as sign-off writes it for one corner or one mismatch sample.
proc header {path process temp vdd seed mismatch} {
    set passives [dict get {tt {nom typical} ss {high high} ff {low low}} $process]
    lassign $passives parameters rescap
    set lines [list ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$parameters parameters_cap_$parameters \
        models_global models_fet] {
        lappend lines ".include [file join $::combined continuous $file.spice]"
    }
    lappend lines ".include [file join $::combined corners $process.spice]" \
        ".include [file join $::combined corners $process specialized_cells.spice]" \
        ".option seed=$seed" ".temp $temp" ".param vdd=$vdd"
    file mkdir [file dirname $path]
    ngspice::write $path [join $lines \n]\n
    return $path
}

# Nodes and printed values of one good run, as the bench prints them.
set nodes {drain_low 1.25 drain_mid 1.29 drain_high 1.33 summing_low 0.7 summing_mid 0.8 summing_high 0.9}
proc printed {{changes {}}} {
    set values [dict create]
    foreach point {low mid high} {
        dict set values drain_$point [dict get $::nodes drain_$point]
        dict set values summing_$point [dict get $::nodes summing_$point]
        dict set values idd_ua_$point 1.2
        foreach output {source_ir sink_ir} {
            dict set values ${output}_$point 1.0
        }
        foreach output {source_nir sink_nir} {
            dict set values ${output}_$point 0.2
        }
    }
    return [dict merge $values $changes]
}

# NODE VOLTAGES
test mirror-1.1 {the node voltages of a corner come from hand sizing, rounded to six digits} -body {
    mirror::nodes [file join $cases mirror_points.tcl] ss_hot
} -result {drain_low 1.34156 drain_mid 1.37859 drain_high 1.41561 summing_low 0.7 summing_mid 0.8 summing_high 0.9}

test mirror-1.2 {a corner that hand sizing did not run fails} -body {
    mirror::nodes [file join $cases mirror_points.tcl] nocorner
} -returnCodes error -match glob -result {mirror: hand sizing has no corner nocorner in *mirror_points.tcl}

test mirror-1.3 {a corner without one of its node voltages fails} -body {
    mirror::nodes [file join $cases mirror_points.tcl] tt
} -returnCodes error -match glob -result {mirror: hand sizing gives no mirror_summing_high for corner tt in *}

test mirror-1.4 {a node voltage that is not a number fails} -body {
    mirror::nodes [file join $cases mirror_points.tcl] ff_hot
} -returnCodes error -match glob -result {mirror: *ff_hot(mirror_drain_mid) has '1.21x', not a number}

test mirror-1.5 {the gates of a corner come from hand sizing, rounded to six digits} -body {
    mirror::gates [file join $cases mirror_points.tcl] ss_hot
} -result {IREF 0.528691 VGP 0.631402 VCN 0.839877 VCP 0.413513}

test mirror-1.6 {a corner without one of its gates fails} -body {
    mirror::gates [file join $cases mirror_points.tcl] tt
} -returnCodes error -match glob -result {mirror: hand sizing gives no mirror_bias_p for corner tt in *}

test mirror-1.7 {a gate that is not a number fails} -body {
    mirror::gates [file join $cases mirror_points.tcl] ff_hot
} -returnCodes error -match glob -result {mirror: *ff_hot(mirror_gate_p) has '1.O59', not a number}

test mirror-1.8 {every gate has its window} -body {
    expr {[lsort [dict keys $mirror::windows]] eq [lsort [dict keys [mirror::gates $points_file tt]]]}
} -result 1

# DECK
test mirror-2.1 {a missing bench fails} -body {
    bench::deck "mirror" $sizes_file $sizes_file [file join $cases mirror_missing.spice] $nodes mirror
} -returnCodes error -match glob -result {mirror: there is no file *mirror_missing.spice}

test mirror-2.2 {a bench cut off before its .end fails} -body {
    bench::deck "mirror" $sizes_file $sizes_file [file join $cases mirror_bench_cut.spice] $nodes mirror
} -returnCodes error -match glob -result {mirror: the bench * does not end with .end}

# VALUES AND FIGURES
test mirror-3.1 {printed lines become values, and other lines are passed over} -body {
    bench::values "Doing analysis at TEMP = 27.000000\nsink_nir_low = 0.200021\n  idd_ua_low = 1.2\nNote: x" mirror
} -result {sink_nir_low 0.200021 idd_ua_low 1.2}

test mirror-3.2 {a value printed twice fails} -body {
    bench::values "sink_nir_low = 0.2\nsink_nir_low = 0.2" mirror
} -returnCodes error -result {mirror: the bench printed sink_nir_low twice}

test mirror-3.3 {a value that is not a number fails} -body {
    bench::values "sink_nir_low = nan" mirror
} -returnCodes error -result {mirror: the bench's sink_nir_low has 'nan', not a number}

test mirror-3.4 {a figure that the bench did not print fails} -body {
    mirror::figures [dict remove [printed] source_nir_high] $nodes 0.2
} -returnCodes error -result {mirror: the bench printed no source_nir_high}

# The worst error is the greatest magnitude over the three points, whichever point holds it.
foreach {number low high} {1 0.994 1.003 2 1.003 0.994} {
    test mirror-4.$number "the worst error of ratios $low, 1.0 and $high is 0.6 %" -body {
        set figures [mirror::figures [printed [list source_ir_low $low source_ir_high $high]] $nodes 0.2]
        format %.4f [dict get $figures source_ir_error_pct]
    } -result 0.6000
}

foreach {number low high} {3 0.2012 0.1997 4 0.1997 0.2012} {
    test mirror-4.$number "the worst N*I_R error of ratios $low, 0.2 and $high is 0.6 % of N" -body {
        set figures [mirror::figures [printed [list sink_nir_low $low sink_nir_high $high]] $nodes 0.2]
        format %.4f [dict get $figures sink_nir_error_pct]
    } -result 0.6000
}

foreach {number low high} {5 1.1 1.4 6 1.4 1.1} {
    test mirror-4.$number "the supply current is the greatest of $low, 1.2 and $high" -body {
        dict get [mirror::figures [printed [list idd_ua_low $low idd_ua_high $high]] $nodes 0.2] idd_ua
    } -result 1.4
}

test mirror-4.7 {a node held 1.1 uV off the voltage asked for fails} -body {
    mirror::figures [printed {summing_mid 0.8000011}] $nodes 0.2
} -returnCodes error -result {mirror: the bench held the summing node at 0.8000011 V where 0.8 V was asked (mid)}

test mirror-4.8 {a node held 0.9 uV off the voltage asked for passes} -body {
    dict get [mirror::figures [printed {summing_mid 0.8000009}] $nodes 0.2] sink_nir_error_pct
} -result 0.0

# THE BENCH ON A KNOWN CASE
# The stand-in copies IREF with known ratios, so the bench must read them back, each from its own
# output, and the supply current that the two sourced copies draw.
test mirror-5.1 {the bench reads the known ratios of the stand-in cell} -body {
    set folder [file join $runs stand_in]
    set text [mirror::measure $bench $points_file $sizes_file tt [header [file join $runs header_tt.spice] tt 27 1.8 1 0] \
        [file join $cases mirror_stand_in.spice] $folder]
    set figures [bench::values $text mirror]
    lmap name {source_ir_mid sink_ir_mid source_nir_mid sink_nir_mid source_ir_error_pct sink_ir_error_pct
        source_nir_error_pct sink_nir_error_pct idd_ua} {format %.4f [dict get $figures $name]}
} -result {1.0120 0.9930 0.2006 0.1990 1.2000 0.7000 0.3000 0.5000 0.5457}

# THE PROGRAM
test mirror-6.1 {the program fails without sign-off's environment} -body {
    catch {exec env -u SIGNOFF_CORNER -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR \
        tclsh $program $bench $points_file $sizes_file 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {mirror: the environment has no SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR}}

test mirror-6.2 {the program fails when the cell's netlist holds no cell} -body {
    set folder [file join $runs no_cell]
    catch {exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[header [file join $runs header_tt.spice] tt 27 1.8 1 0] \
        SIGNOFF_NETLIST=[file join $cases mirror_points.tcl] SIGNOFF_DIR=$folder \
        tclsh $program $bench $points_file $sizes_file 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [string match "mirror: *mirror_points.tcl has no subcircuit reference_mirror\n*" $output]
} -result {1 1}

# PELGROM ESTIMATE
# The kit's threshold mismatch of one unit: the coefficient of its models over the square root of the
# unit's area, times the geometric factor by which the nfet model scales its whole threshold shift.
proc unit_sigma {device w l} {
    set channel [open [file join $::combined continuous models_global.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp "sw_mm_vth0_sky130_fd_pr__${device} = (\[0-9.e+-\]+)" $text -> coefficient]} {
        error "no threshold mismatch coefficient for $device"
    }
    set channel [open [file join $::combined continuous models_fet.spice] r]
    set text [read $channel]
    close $channel
    set start [string first ".subckt  sky130_fd_pr__$device  " $text]
    set block [string range $text $start [string first ".ends sky130_fd_pr__$device" $text $start]]
    if {![regexp {\+ delvto = \{([^\n]*)\}} $block -> shift]} {
        error "no threshold shift in the model of $device"
    }
    set term "sw_mm_vth0_sky130_fd_pr__${device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if {[regexp {^swx_vth\*(\(.*\))$} $shift -> factors] && [string first $term $block] >= 0} {
        set scale [expr [string map [list l $l w $w] $factors]]
    } elseif {[string first "+$term" $shift] >= 0} {
        set scale 1.0
    } else {
        error "the threshold mismatch of $device takes a form this test does not know: $shift"
    }
    return [expr {$coefficient * $scale / sqrt($w * $l)}]
}

# gm/Id of one mirror unit of each polarity at its share of I_R, from an operating point at tt.
proc gm_over_id {sizes} {
    set mirror [dict get $sizes mirror]
    set current [expr {[dict get $sizes bias ir] / [dict get $mirror ir_units]}]
    set deck "* gm over id\n.include \"[header [file join $::runs header_tt.spice] tt 27 1.8 1 0]\"\n"
    append deck "vdd vdd 0 1.8\nin 0 gn $current\nip gp 0 $current\n"
    append deck "xn gn gn 0 0 sky130_fd_pr__[dict get $mirror n_device] w=[dict get $mirror w] l=[dict get $mirror l]\n"
    append deck "xp gp gp vdd vdd sky130_fd_pr__[dict get $mirror p_device] w=[dict get $mirror w] l=[dict get $mirror l]\n"
    append deck ".control\nop\n"
    append deck "echo \"n = \$&@m.xn.msky130_fd_pr__[dict get $mirror n_device]\[gm\]\"\n"
    append deck "echo \"p = \$&@m.xp.msky130_fd_pr__[dict get $mirror p_device]\[gm\]\"\n.endc\n.end\n"
    set values [bench::values [ngspice::run [file join $::runs gm_over_id] $deck mirror $bench::init] mirror]
    return [list [expr {[dict get $values n] / $current}] [expr {[dict get $values p] / $current}]]
}

# Sigma over the mean of a list.
proc spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1)) / $mean}]
}

# The sink's N*I_R over IREF moves with MN_NIR against MN_IN. The source's moves with MN_FEED against
# MN_IN and with MP_NIR against MP_IN. Cascodes and bias devices move the currents only through the
# output conductance, which the estimate leaves out.
test mirror-7.1 {the spread of N*I_R over 30 mismatch samples agrees with a Pelgrom estimate within 1.5} -body {
    set sizes [sizes::read $sizes_file]
    set mirror [dict get $sizes mirror]
    lassign [gm_over_id $sizes] gm_n gm_p
    set ir_units [dict get $mirror ir_units]
    set nir_units [dict get $mirror nir_units]
    set sigma_n [unit_sigma [dict get $mirror n_device] [dict get $mirror w] [dict get $mirror l]]
    set sigma_p [unit_sigma [dict get $mirror p_device] [dict get $mirror w] [dict get $mirror l]]
    set estimate_sink [expr {$gm_n * $sigma_n * sqrt(1.0 / $nir_units + 1.0 / $ir_units)}]
    set estimate_source [expr {sqrt(($gm_n * $sigma_n) ** 2 * 2.0 / $ir_units
        + ($gm_p * $sigma_p) ** 2 * (1.0 / $nir_units + 1.0 / $ir_units))}]

    set sinks {}
    set sources {}
    for {set seed 1} {$seed <= 30} {incr seed} {
        set text [mirror::measure $bench $points_file $sizes_file tt \
            [header [file join $runs sample_$seed.spice] tt 27 1.8 $seed 1] $schematic [file join $runs sample]]
        set values [bench::values $text mirror]
        lappend sinks [dict get $values sink_nir_mid]
        lappend sources [dict get $values source_nir_mid]
    }
    set sink [spread $sinks]
    set source [spread $sources]
    puts [format "mirror-7.1: N*I_R sink sigma %.3f %% against %.3f %% by Pelgrom, source %.3f %% against %.3f %%" \
        [expr {100 * $sink}] [expr {100 * $estimate_sink}] [expr {100 * $source}] [expr {100 * $estimate_source}]]
    lmap {measured estimate} [list $sink $estimate_sink $source $estimate_source] {
        expr {$measured / $estimate < 1.5 && $estimate / $measured < 1.5}
    }
} -result {1 1}
