# Draws the averager of a spec into a folder, labels each exit with its net and side, extracts the flat
# block, finds the box of its metal3 and runs Magic's full DRC on it.
# magic -dnull -noconsole -rcfile MAGICRC tests/cases/averager_build.tcl PROJECT FOLDER SPEC
lassign [lrange $argv end-2 end] project folder spec
source [file join $project layout lib averager.tcl]
cd $folder
drc off
units microns
if {[catch {
    set drawn [averager::draw $spec]
    select top cell
    writeall force

    # LABELS ON THE EXITS
    foreach exit [dict get $drawn exits] {
        set x [dict get $exit x]
        set y [dict get $exit y]
        set half [expr {[dict get $exit width] / 2.0}]
        set inward [expr {[dict get $exit side] eq "left" ? 0.2 : -0.2}]
        box values [expr {min($x, $x + $inward)}] [expr {$y - $half}] [expr {max($x, $x + $inward)}] [expr {$y + $half}]
        label [dict get $exit net]_[dict get $exit side] c [dict get $exit layer]
    }

    # FLAT EXTRACTION
    flatten [dict get $drawn name]_flat
    load [dict get $drawn name]_flat
    extract all
    ext2spice lvs
    ext2spice
    select top cell
    set metal3 [draw::box_of metal3 {*}[box values]]

    # DRC
    # Extraction comes first: after a full DRC check, Magic 8.3.629 extracts the snake's own cell with no
    # device in it.
    load [dict get $drawn name]
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    set why [drc listall why]
} message]} {
    puts "error: $message"
    exit 1
}
puts "drawn: $drawn"
puts "drc: $count"
puts "metal3: $metal3"
puts "why: $why"
quit -noprompt
