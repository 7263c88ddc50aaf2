# Shared set-up of the test files: the project's Tcl sources and the case folder.
package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases]
source [file join $project layout lib sizes.tcl]
source [file join $project layout lib common_centroid.tcl]
source [file join $project layout lib mim_array.tcl]
namespace eval cell {}
source [file join $project layout cells triode_array.tcl]
source [file join $project layout cells cc_pair.tcl]
source [file join $project layout cells capacitor_array.tcl]

# Every device's centroid in a placement, as a list of name, row and column.
proc centroids {placement devices} {
    set result {}
    foreach {name count} $devices {
        lappend result $name {*}[placement::centroid $placement $name]
    }
    return $result
}

# The expected list: every device at the centre of a rows x columns grid.
proc at_centre {devices rows columns} {
    set result {}
    foreach {name count} $devices {
        lappend result $name [expr {($rows - 1) / 2.0}] [expr {($columns - 1) / 2.0}]
    }
    return $result
}

# Units of each device in a placement, as name and count.
proc unit_counts {placement} {
    set counts {}
    foreach slots [dict get $placement slots] {
        foreach slot $slots {
            dict incr counts $slot
        }
    }
    return [lsort -stride 2 -index 0 $counts]
}

set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]

# A model header as sign-off writes it for one corner of the specification.
set header_corners {tt {tt 27 1.8 nom typical} tt_cold {tt -40 1.8 nom typical} tt_hot {tt 125 1.8 nom typical}
    ss_cold {ss -40 1.62 high high} ss_hot {ss 125 1.62 high high} ff_cold {ff -40 1.98 low low}
    ff_hot {ff 125 1.98 low low}}
proc corner_header {path corner} {
    lassign [dict get $::header_corners $corner] process temp vdd parameters rescap
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$parameters parameters_cap_$parameters models_global \
        models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $::combined continuous $file.spice]"
    }
    lappend lines ".include [file join $::combined corners $process.spice]" \
        ".include [file join $::combined corners $process specialized_cells.spice]" \
        ".include [file join $::combined rescap res_${rescap}__cap_$rescap.spice]" \
        ".include [file join $::combined rescap res_${rescap}__cap_${rescap}__lin.spice]" \
        ".option seed=1" ".temp $temp" ".param vdd=$vdd" ".param cload=2.5e-13" ".param fclk=6.25e6"
    file mkdir [file dirname $path]
    ngspice::write $path [join $lines \n]\n
    return $path
}

proc typical_header {path} {
    return [corner_header $path tt]
}

# The lines of a netlist with continuation lines joined, without comments and blank lines.
proc spice_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    return [lsearch -all -inline -not -regexp [split $text \n] {^\s*(\*|$)}]
}
