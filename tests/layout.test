source [file join [file dirname [file normalize [info script]]] common.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Builds a cell with Magic from a sizes file into a scratch folder and returns that folder.
proc build_layout {name sizes} {
    set build [file join [temporaryDirectory] layout_$name]
    file delete -force $build
    if {[catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $::project layout build.tcl] \
            $name $sizes $build < /dev/null 2>@1} output]} {
        error "magic failed on $name: $output"
    }
    return $build
}

# The w and l with which the kit's generator drew each unit cell of a build.
proc unit_sizes {build} {
    set found {}
    foreach path [lsort [glob -directory [file join $build layout] sky130_fd_pr__*.mag]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^string parameters (.*)$} $text -> parameters]} {
            error "no parameters in $path"
        }
        lappend found [list [dict get $parameters w] [dict get $parameters l]]
    }
    return $found
}

# The source, drain and gate metal1 boxes that the array finds for one unit, as a dict.
proc unit_geometry {device w l} {
    set folder [file join [temporaryDirectory] unit_geometry]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $::cases unit_geometry.tcl] \
        $::project $device $w $l < /dev/null 2>@1} output]
    cd $here
    file delete -force $folder
    if {$failed || ![regexp -line {^geometry: (.*)$} $output -> geometry]} {
        error "unit geometry of $device $w/$l failed: $output"
    }
    return $geometry
}

# Whether the source and drain boxes lie wholly beside and below the gate box.
proc apart {geometry} {
    lassign [dict get $geometry s] sx0 sy0 sx1 sy1
    lassign [dict get $geometry d] dx0 dy0 dx1 dy1
    lassign [dict get $geometry g] gx0 gy0 gx1 gy1
    expr {$sy1 < $gy0 && $dy1 < $gy0 && $sx1 < $dx0}
}

# UNIT GEOMETRY
test layout-2.1 {a long unit gives separate source, drain and gate} -body {
    apart [unit_geometry nfet_01v8 1.1 4.4]
} -result 1

test layout-2.2 {a minimum-length nfet, whose gate pad is wider than its gate} -body {
    apart [unit_geometry nfet_01v8 0.42 0.15]
} -result 1

test layout-2.3 {a minimum-length pfet} -body {
    apart [unit_geometry pfet_01v8 2.0 0.15]
} -result 1

# ONE SIZES SOURCE MOVES LAYOUT AND NETLIST
test layout-1.1 {a changed unit moves the drawn units} -body {
    set build [build_layout triode_array [file join $cases sizes_wide_unit.tcl]]
    list [file exists [file join $build gds triode_array.gds]] [unit_sizes $build]
} -cleanup {
    file delete -force $build
} -result {1 {{1.5 3.0}}}

test layout-1.2 {the same change moves the netlist} -body {
    set path [file join [temporaryDirectory] wide.spice]
    common_centroid::netlist [cell::triode_array [sizes::read [file join $cases sizes_wide_unit.tcl]]] $path
    set channel [open $path r]
    set sizes [lsort -unique [regexp -all -inline {w=\S+ l=\S+} [read $channel]]]
    close $channel
    file delete $path
    set sizes
} -result {{w=1.5 l=3.0}}

test layout-1.3 {a build from a garbled sizes file fails} -body {
    build_layout triode_array [file join $cases sizes_unbalanced.tcl]
} -cleanup {
    file delete -force [file join [temporaryDirectory] layout_triode_array]
} -returnCodes error -match glob -result {*does not parse*}

test layout-1.4 {the reference mirror draws each unit of its sizes once in each polarity} -body {
    set build [build_layout reference_mirror [file join $project sizing sizes.tcl]]
    set mirror [dict get [sizes::read [file join $project sizing sizes.tcl]] mirror]
    set expected {}
    foreach prefix {{} cascode_ bias_} {
        lappend expected [list [dict get $mirror ${prefix}w] [dict get $mirror ${prefix}l]]
    }
    list [file exists [file join $build gds reference_mirror.gds]] \
        [expr {[lsort [unit_sizes $build]] eq [lsort [concat $expected $expected]]}]
} -cleanup {
    file delete -force $build
} -result {1 1}

test layout-1.5 {the OTA labels its nine ports in order and flips the right half of the pair's rows} -body {
    set build [build_layout ota [file join $project sizing sizes.tcl]]
    set channel [open [file join $build layout ota.mag] r]
    set top [read $channel]
    close $channel
    set channel [open [file join $build layout ota_pair.mag] r]
    set pair [read $channel]
    close $channel
    set ports [lmap {all name} [regexp -all -inline -line {^rlabel metal3 \S+ \S+ \S+ \S+ 0 (\S+)\nport } $top] {set name}]
    list [file exists [file join $build gds ota.gds]] $ports \
        [llength [regexp -all -line -inline {^transform -1 0 } $pair]] [llength [regexp -all -line -inline {^transform 1 0 } $pair]]
} -cleanup {
    file delete -force $build
} -result {1 {INP INN OUTP OUTN MID VREF IBIAS VDD VSS} 48 48}

cleanupTests
