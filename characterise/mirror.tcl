# Runs the reference mirror's bench at one corner or mismatch sample and prints its figures, as the
# command of sign-off's bench "mirror": tclsh characterise/mirror.tcl BENCH POINTS SIZES
# SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name the corner, the model header, the
# cell netlist and the run folder.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout lib sizes.tcl]
source [file join $here bench.tcl]

namespace eval mirror {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable outputs {source_ir sink_ir source_nir sink_nir}
    variable points {low mid high}

    # Each gate's window about its hand voltage: twice the largest distance from it over the bench's 11
    # corners and 30 mismatch samples, on the schematic and on the extracted mirror, rounded up to 10 mV.
    variable windows {IREF 0.02 VGP 0.07 VCN 0.08 VCP 0.1}
}

# NODE VOLTAGES OF A CORNER
# The voltages that hand sizing gives for the mirror's outputs at the corner, as a dict of parameter
# name to value: drain_low, drain_mid, drain_high, summing_low, summing_mid and summing_high. They are
# rounded to the six digits that ngspice prints, so that the bench's echo of each can be compared.
proc mirror::nodes {points_path corner} {
    variable points
    set figures [sizes::read $points_path]
    if {![dict exists $figures $corner]} {
        error "mirror: hand sizing has no corner $corner in $points_path"
    }
    set nodes [dict create]
    foreach node {drain summing} {
        foreach point $points {
            set key mirror_${node}_$point
            set value [dict get [bench::hand_figures $figures $points_path $corner $key mirror] $key]
            dict set nodes ${node}_$point [format %.6g $value]
        }
    }
    return $nodes
}

# GATES OF A CORNER
# The voltages that hand sizing gives for the mirror's gates at the corner, as a dict of net to value:
# IREF and VGP of the NMOS and PMOS mirrors, and VCN and VCP of the cascodes' bias, each rounded to six
# digits.
proc mirror::gates {points_path corner} {
    set figures [sizes::read $points_path]
    set gates [dict create]
    foreach {net key} {IREF mirror_gate_n VGP mirror_gate_p VCN mirror_bias_n VCP mirror_bias_p} {
        set value [dict get [bench::hand_figures $figures $points_path $corner $key mirror] $key]
        dict set gates $net [format %.6g $value]
    }
    return $gates
}

# FIGURES
# Each output's ratio to IREF at the three points, its worst error against its nominal ratio in
# percent as a magnitude, and the greatest supply current. nominal is N, the ratio of N*I_R to I_R.
# The bench must have held each node at the voltage asked for within 1 uV, so that a source left on
# the wrong node cannot pass. Returns an ordered dict of figure name to value.
proc mirror::figures {values nodes nominal} {
    variable outputs
    variable points
    foreach point $points {
        bench::require $values [concat [list drain_$point summing_$point idd_ua_$point] \
            [lmap output $outputs {string cat $output _ $point}]] mirror
        foreach node {drain summing} {
            set asked [dict get $nodes ${node}_$point]
            set held [dict get $values ${node}_$point]
            if {abs($held - $asked) > 1e-6} {
                error "mirror: the bench held the $node node at $held V where $asked V was asked ($point)"
            }
        }
    }

    set figures [dict create]
    foreach output $outputs {
        set target [expr {[string match *_nir $output] ? $nominal : 1.0}]
        set worst 0.0
        foreach point $points {
            set ratio [dict get $values ${output}_$point]
            dict set figures ${output}_$point $ratio
            set error [expr {100.0 * abs($ratio / $target - 1.0)}]
            if {$error > $worst} {
                set worst $error
            }
        }
        dict set figures ${output}_error_pct $worst
    }
    dict set figures idd_ua [tcl::mathfunc::max {*}[lmap point $points {dict get $values idd_ua_$point}]]
    return $figures
}

# ONE RUN
# The bench starts from the schematic solution, and that from hand sizing's gates (bench::start), since
# from no start ngspice went to gmin stepping at most corners. Returns the figures as lines
# "name = number", the start's largest share of a window, start_window_pct, last.
proc mirror::measure {bench points_path sizes_path corner header netlist folder} {
    variable root
    variable windows
    set sizes [sizes::read $sizes_path]
    set bias [sizes::require $sizes bias {ir nir}]
    set nodes [mirror::nodes $points_path $corner]
    set gates [mirror::gates $points_path $corner]
    set params [dict merge [dict create ir [format %.6g [dict get $bias ir]]] $nodes \
        [dict create gate_n [dict get $gates IREF] gate_p [dict get $gates VGP] bias_n [dict get $gates VCN] \
            bias_p [dict get $gates VCP]]]
    set deck [bench::deck "reference mirror bench" $header $netlist $bench $params mirror]
    set schematic [file join $root build netlist reference_mirror.spice]
    lassign [bench::start $deck [file join $folder start] mirror $netlist $schematic reference_mirror XDUT \
        $gates $windows] voltages share
    set log [ngspice::run [file join $folder bench] [bench::started $deck $voltages mirror] mirror $bench::init]
    set figures [mirror::figures [bench::values $log mirror] $nodes [expr {[dict get $bias nir] / [dict get $bias ir]}]]
    dict set figures start_window_pct [expr {100.0 * $share}]
    return [bench::lines $figures]
}

# MAIN
# Runs only when tclsh runs this file, so that the tests can source it.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main mirror {tclsh characterise/mirror.tcl BENCH POINTS SIZES} mirror::measure
}
