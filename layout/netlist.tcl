# Writes the schematic netlist of one cell: tclsh layout/netlist.tcl CELL SIZES OUTPUT
set here [file dirname [info script]]
source [file join $here lib sizes.tcl]
source [file join $here lib common_centroid.tcl]
source [file join $here lib cascoded_mirror.tcl]
source [file join $here lib mim_array.tcl]
source [file join $here lib assembly.tcl]
namespace eval cell {}

lassign $argv name sizes_path output
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh layout/netlist.tcl CELL SIZES OUTPUT"
    exit 2
}
if {[catch {
    source [file join $here cells $name.tcl]
    set cell [cell::$name [sizes::read $sizes_path]]
    if {[dict exists $cell tiers]} {
        assembly::netlist $cell $output
    } elseif {[dict exists $cell mirrors]} {
        cascoded_mirror::netlist $cell $output
    } elseif {[dict get $cell device] eq $mim_array::device} {
        mim_array::netlist $cell $output
    } else {
        common_centroid::netlist $cell $output
    }
} message]} {
    puts stderr $message
    exit 1
}
