# Reads one cell's GDS, flattens it and extracts the flat cell, for the structure check.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/flatten.tcl CELL GDS FOLDER
set arguments [lrange $argv end-2 end]
lassign $arguments name gds folder

proc flat_cell {name gds folder} {
    file mkdir $folder
    cd $folder
    file delete ${name}_flat.mag ${name}_flat.ext
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        error "the GDS $gds holds no cell $name"
    }
    load $name
    flatten ${name}_flat
    load ${name}_flat
    extract no all
    extract all
    save ${name}_flat
}

if {[catch {flat_cell $name [file normalize $gds] [file normalize $folder]} message]} {
    puts stderr "structure: $name: $message"
    exit 1
}
quit -noprompt
