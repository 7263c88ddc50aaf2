# Prints the geometry that array_layout::unit finds for one kit unit.
# magic -dnull -noconsole -rcfile MAGICRC tests/cases/unit_geometry.tcl PROJECT DEVICE W L
lassign [lrange $argv end-3 end] project device w l
source [file join $project layout lib array.tcl]
drc off
units microns
load scratch
if {[catch {array_layout::unit [dict create device $device w $w l $l]} geometry]} {
    puts "error: $geometry"
    exit 1
}
puts "geometry: [dict remove $geometry name]"
quit -noprompt
