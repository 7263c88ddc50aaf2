# Checks the structure of each matched cell on its flat layout: tclsh layout/structure.tcl SIZES FOLDER CELL...
# FOLDER/CELL_flat.mag and .ext come from layout/flatten.tcl.
set here [file dirname [info script]]
source [file join $here lib sizes.tcl]
source [file join $here lib structure.tcl]
source [file join $here lib cascoded_mirror.tcl]
source [file join $here lib assembly.tcl]
namespace eval cell {}

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh layout/structure.tcl SIZES FOLDER CELL..."
    exit 2
}
set cells [lassign $argv sizes_path folder]

set broken 0
foreach name $cells {
    set flat [file join $folder ${name}_flat]
    if {[catch {
        source [file join $here cells $name.tcl]
        set cell [cell::$name [sizes::read $sizes_path]]
        if {[dict exists $cell tiers]} {
            dict set cell blocks [assembly::blocks $cell]
        } elseif {[dict exists $cell mirrors]} {
            dict set cell blocks [cascoded_mirror::blocks $cell]
        }
        set result [structure::check $cell $flat.mag $flat.ext]
    } message]} {
        puts [format "%-16s fail  %s" $name $message]
        incr broken
        continue
    }
    # A cell whose groups hold no matched device has no worst centroid.
    set worst [dict get $result worst]
    if {$worst eq ""} {
        set worst_figure none
    } else {
        set worst_figure [format "%s %.4f um" [dict get $worst device] [dict get $worst offset]]
    }
    set figures [format "units %d, dummies %d, held to size %d, rows %d, guard rings %d, worst centroid %s" \
        [dict get $result units] [dict get $result dummies] [dict get $result sized] [dict get $result rows] \
        [dict get $result rings] $worst_figure]
    set breaks [dict get $result breaks]
    if {[llength $breaks]} {
        puts [format "%-16s break %s; %s" $name [join $breaks "; "] $figures]
        incr broken
    } else {
        puts [format "%-16s pass  %s" $name $figures]
    }
}
puts "structure: [llength $cells] cells, [expr {[llength $cells] - $broken}] pass, $broken fail"
exit [expr {$broken > 0}]
