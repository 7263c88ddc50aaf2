# Extracts one MiM unit that mim_array::unit draws at a cover and prints the capacitors beside the device.
# magic -dnull -noconsole -rcfile MAGICRC tests/cases/mim_unit_extract.tcl PROJECT SIDE COVER
lassign [lrange $argv end-2 end] project side cover
source [file join $project layout lib mim_array.tcl]
set mim_array::cover $cover
drc off
units microns
load single
if {[catch {
    set unit [mim_array::unit [dict create device cap_mim_m3_1 w $side l $side]]
    box values 0 0 0 0
    getcell [dict get $unit name] child 0 0 parent 0 0
    extract all
    ext2spice cthresh 0
    ext2spice
} message]} {
    puts "error: $message"
    exit 1
}
set channel [open single.spice r]
foreach line [split [read $channel] \n] {
    if {[regexp {^C\d+ (\S+) (\S+) (\S+)} $line -> one two value]} {
        puts "capacitor: $one $two $value"
    }
}
close $channel
quit -noprompt
