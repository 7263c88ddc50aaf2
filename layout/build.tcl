# Draws one cell in Magic and writes its .mag files and GDS.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl CELL SIZES BUILD
set here [file normalize [file dirname [info script]]]
source [file join $here lib sizes.tcl]
source [file join $here lib array.tcl]
source [file join $here lib cascoded_mirror.tcl]
source [file join $here lib mim_array.tcl]
source [file join $here lib assembly.tcl]
namespace eval cell {}

proc build {name sizes_path build} {
    source [file join $::here cells $name.tcl]
    set cell [cell::$name [sizes::read $sizes_path]]
    file mkdir [file join $build layout] [file join $build gds]
    cd [file join $build layout]
    # Start from empty cells; Magic would otherwise load the last build and draw over it.
    file delete $name.mag
    if {[dict exists $cell mirrors]} {
        foreach mirror [dict get $cell mirrors] {
            file delete [dict get $mirror name].mag
        }
    }
    if {[dict exists $cell tiers]} {
        foreach tier [dict get $cell tiers] {
            foreach block $tier {
                file delete [dict get $block [expr {[dict get $block kind] eq "array" ? "description" : "spec"}] name].mag
            }
        }
    }
    drc off
    units microns
    if {[dict exists $cell tiers]} {
        assembly::draw $cell
    } elseif {[dict exists $cell mirrors]} {
        cascoded_mirror::draw_cell $cell
    } elseif {[dict get $cell device] eq $mim_array::device} {
        mim_array::draw $cell
    } else {
        array_layout::draw $cell
    }
    select top cell
    writeall force
    gds write [file join $build gds $name.gds]
}

set arguments [lrange $argv end-2 end]
lassign $arguments name sizes_path build
if {[catch {build $name [file normalize $sizes_path] [file normalize $build]} message]} {
    puts stderr "layout: $name: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
