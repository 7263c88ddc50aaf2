# Draws the reference mirror with VCN and VCP in swapped spine slots in the PMOS mirror, and prints the
# error of draw_cell.
# magic -dnull -noconsole -rcfile MAGICRC tests/cases/mirror_slots.tcl PROJECT
set project [lindex $argv end]
source [file join $project layout lib sizes.tcl]
source [file join $project layout lib cascoded_mirror.tcl]
namespace eval cell {}
source [file join $project layout cells reference_mirror.tcl]
drc off
units microns
set cell [cell::reference_mirror [sizes::read [file join $project sizing sizes.tcl]]]
set pmos [lindex [dict get $cell mirrors] 1]
dict set pmos ports {VCP VCN VGP SOURCE_IR SOURCE_NIR VDD}
dict set cell mirrors [list [lindex [dict get $cell mirrors] 0] $pmos]
if {[catch {cascoded_mirror::draw_cell $cell} message]} {
    puts "error: $message"
}
quit -noprompt
