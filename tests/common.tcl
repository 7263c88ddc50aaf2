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
