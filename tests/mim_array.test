source [file join [file dirname [file normalize [info script]]] common.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set project_sizes [sizes::read [file join $project sizing sizes.tcl]]

# The capacitor array of a sizes file in tests/cases.
proc case_array {name} {
    cell::capacitor_array [sizes::read [file join $::cases $name]]
}

# Every capacitor's centroid in the placement of a cell, as name, row and column.
proc capacitor_centroids {cell placement} {
    set result {}
    foreach name [dict keys [dict get $cell capacitors]] {
        lappend result $name {*}[placement::centroid $placement $name]
    }
    return $result
}

# The expected list: every capacitor of the cell at the centre of the placement.
proc capacitors_at_centre {cell placement} {
    set rows [dict get $placement rows]
    set columns [dict get $placement columns]
    set result {}
    foreach name [dict keys [dict get $cell capacitors]] {
        lappend result $name [expr {($rows - 1) / 2.0}] [expr {($columns - 1) / 2.0}]
    }
    return $result
}

# The lines of a netlist written from a cell into the scratch folder.
proc netlist_lines {cell} {
    set path [file join [temporaryDirectory] [dict get $cell name].spice]
    mim_array::netlist $cell $path
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    return $lines
}

# PLACEMENT
test mim_array-1.1 {every capacitor of the project's array shares the centre} -body {
    set cell [cell::capacitor_array $project_sizes]
    set placement [mim_array::check $cell]
    expr {[capacitor_centroids $cell $placement] eq [capacitors_at_centre $cell $placement]}
} -result 1

test mim_array-1.2 {the project's array holds six capacitors of four units on four rows of six} -body {
    set placement [mim_array::check [cell::capacitor_array $project_sizes]]
    list [dict get $placement rows] [dict get $placement columns] [unit_counts $placement]
} -result {4 6 {C1N 4 C1P 4 CFN 4 CFP 4 CINN 4 CINP 4}}

test mim_array-1.3 {a ring of dummies closes around the placement} -body {
    set rows [mim_array::rows [mim_array::check [cell::capacitor_array $project_sizes]]]
    set open {}
    foreach row [list 0 [expr {[llength $rows] - 1}]] {
        if {[lsort -unique [lindex $rows $row]] ne [list ""]} {
            lappend open "row $row"
        }
    }
    foreach slots $rows {
        if {[lindex $slots 0] ne "" || [lindex $slots end] ne ""} {
            lappend open $slots
        }
    }
    list [llength $rows] [llength [lindex $rows 0]] $open
} -result {6 8 {}}

test mim_array-1.4 {a request that cannot share one centre} -body {
    mim_array::check [case_array sizes_capacitor_odd.tcl]
} -returnCodes error -match glob -result {placement: devices C1P, C1N each have an odd number of units,*}

test mim_array-1.5 {a unit count that does not fill the array leaves its centre slot as a dummy} -body {
    set cell [dict replace [cell::capacitor_array $project_sizes] rows 5]
    set placement [mim_array::check $cell]
    set spares {}
    set row 0
    foreach slots [dict get $placement slots] {
        set column 0
        foreach slot $slots {
            if {$slot eq ""} {
                lappend spares [list $row $column]
            }
            incr column
        }
        incr row
    }
    set dummies [llength [lsearch -all [netlist_lines $cell] XDUMMY*]]
    list $spares [expr {[capacitor_centroids $cell $placement] eq [capacitors_at_centre $cell $placement]}] $dummies
} -result {{{2 2}} 1 25}

# SIZES AND DESCRIPTION
test mim_array-2.1 {a missing unit width} -body {
    case_array sizes_capacitor_no_width.tcl
} -returnCodes error -result {sizes: capacitor(w) is missing}

test mim_array-2.2 {a garbled unit width} -body {
    case_array sizes_capacitor_width_text.tcl
} -returnCodes error -result {sizes: capacitor(w) is '8.5um', not a positive number}

test mim_array-2.3 {a unit just under the kit's least side} -body {
    mim_array::check [case_array sizes_capacitor_small.tcl]
} -returnCodes error -result {mim array: capacitor_array: w is '1.995', not a side from 2.0 to 30.0 um}

test mim_array-2.4 {a capacitor device of a kit that is not on this machine} -body {
    mim_array::check [case_array sizes_capacitor_nokit.tcl]
} -returnCodes error -result {mim array: capacitor_array: device nokit_cap is not cap_mim_m3_1}

test mim_array-2.5 {a track order that leaves out a plate net} -body {
    mim_array::check [dict replace [cell::capacitor_array $project_sizes] order {INP INN VSS OUTP OUTN F1 F2 X1 X2 SUMP}]
} -returnCodes error -match glob -result {mim array: capacitor_array: the track order * does not list each plate net once}

test mim_array-2.6 {spines that list a plate net on both sides} -body {
    mim_array::check [dict replace [cell::capacitor_array $project_sizes] \
        spines {left {X1 X2 SUMP SUMN} right {F1 F2 OUTP OUTN INP INN X1}}]
} -returnCodes error -match glob -result {mim array: capacitor_array: the spines * do not list each plate net once}

test mim_array-2.7 {a capacitor with both plates on one net} -body {
    set cell [cell::capacitor_array $project_sizes]
    dict set cell capacitors CFP bottom SUMP
    mim_array::check $cell
} -returnCodes error -result {mim array: capacitor_array: capacitor CFP has both plates on SUMP}

test mim_array-2.8 {a plate on the body net} -body {
    set cell [cell::capacitor_array $project_sizes]
    dict set cell capacitors CINP bottom VSS
    mim_array::check $cell
} -returnCodes error -result {mim array: capacitor_array: net VSS of capacitor CINP is not a port apart from the body}

test mim_array-2.9 {a port that reaches no capacitor} -body {
    mim_array::check [dict replace [cell::capacitor_array $project_sizes] ports {INP OUTP SUMP F1 X1 INN OUTN SUMN F2 X2 VREF VSS}]
} -returnCodes error -result {mim array: capacitor_array: port VREF reaches no capacitor}

test mim_array-2.10 {a description without its body net} -body {
    mim_array::check [dict remove [cell::capacitor_array $project_sizes] body]
} -returnCodes error -result {mim array: the cell description has no body}

# NETLIST
test mim_array-3.1 {one MiM instance a unit and one a dummy, with no multiplier} -body {
    set lines [netlist_lines [cell::capacitor_array $project_sizes]]
    set instances [lsearch -all -inline $lines X*]
    list [llength $instances] [llength [lsearch -all $instances XDUMMY*]] [llength [lsearch -all $instances {* m=*}]] \
        [lsort -unique [lmap line $instances {lrange $line 3 end}]]
} -result {48 24 0 {{sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5}}}

test mim_array-3.2 {each unit has its top plate first and its bottom plate second} -body {
    set plates {}
    foreach line [netlist_lines [cell::capacitor_array $project_sizes]] {
        if {[regexp {^X([A-Z0-9]+)_\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> name top bottom]} {
            dict set plates $name [list $top $bottom]
        }
    }
    lsort -stride 2 -index 0 $plates
} -result {C1N {X2 F2} C1P {X1 F1} CFN {SUMN OUTN} CFP {SUMP OUTP} CINN {SUMN INN} CINP {SUMP INP}}

test mim_array-3.3 {every dummy has both plates on the body net} -body {
    lsort -unique [lmap line [lsearch -all -inline [netlist_lines [cell::capacitor_array $project_sizes]] XDUMMY*] {
        lrange $line 1 2
    }]
} -result {{VSS VSS}}

test mim_array-3.4 {the subcircuit line lists the ports in order} -body {
    lindex [netlist_lines [cell::capacitor_array $project_sizes]] 1
} -result {.subckt capacitor_array INP OUTP SUMP F1 X1 INN OUTN SUMN F2 X2 VSS}

# LAYOUT
test mim_array-4.1 {a changed unit moves the drawn units, each its own MiM instance} -body {
    set build [file join [temporaryDirectory] layout_capacitor_array]
    file delete -force $build
    exec magic -dnull -noconsole -rcfile $magicrc [file join $project layout build.tcl] capacitor_array \
        [file join $cases sizes_capacitor_small_unit.tcl] $build < /dev/null 2>@1
    set found {}
    foreach path [glob -directory [file join $build layout] sky130_fd_pr__cap_mim_m3_1*.mag] {
        set channel [open $path r]
        regexp -line {^string parameters (.*)$} [read $channel] -> parameters
        close $channel
        lappend found [list [dict get $parameters w] [dict get $parameters l]]
    }
    set channel [open [file join $build layout capacitor_array.mag] r]
    set uses [regexp -all -line {^use sky130_fd_pr__cap_mim_m3_1} [read $channel]]
    close $channel
    list [file exists [file join $build gds capacitor_array.gds]] $found $uses
} -cleanup {
    file delete -force $build
} -result {1 {{4.0 5.0}} 42}

# Magic's capacitors beside the MiM device of one unit, as a dict of top, bottom and substrate in fF:
# top is the top plate to the bottom plate, and the others each plate to the substrate.
proc unit_extraction {side cover} {
    set folder [file join [temporaryDirectory] unit_extraction]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $::cases mim_unit_extract.tcl] \
        $::project $side $cover < /dev/null 2>@1} output]
    cd $here
    file delete -force $folder
    if {$failed || [regexp -line {^error: } $output]} {
        error "unit extraction at $side um and $cover % failed: $output"
    }
    set result {}
    foreach {line one two value} [regexp -all -line -inline {^capacitor: (\S+) (\S+) (\S+)$} $output] {
        regexp {^([0-9.eE+-]+)f$} $value -> femtofarads
        if {$two eq "VSUBS"} {
            dict set result [expr {[string match */c1_* $one] ? "top_substrate" : "bottom_substrate"}] $femtofarads
        } else {
            dict set result plates $femtofarads
        }
    }
    if {[dict size $result] != 3} {
        error "unit extraction at $side um and $cover % gave '$output'"
    }
    return $result
}

# The figures that the layout note gives for the top-plate cover come from this test.
test mim_array-4.2 {Magic's count of metal4 over metal3 beside the MiM of one unit, at the array's cover and at full cover} -body {
    set unit [expr {2.00 * (8.5 - 0.025) ** 2 + 0.19 * 4 * (8.5 - 0.025)}]
    set counts {}
    foreach cover [list $mim_array::cover 100] {
        set extraction [unit_extraction 8.5 $cover]
        puts [format "mim_array-4.2: cover %d %%: %.3f fF between the plates (%.2f %% of the unit),\
            %.3f fF top plate and %.3f fF bottom plate to the substrate" $cover [dict get $extraction plates] \
            [expr {100.0 * [dict get $extraction plates] / $unit}] [dict get $extraction top_substrate] \
            [dict get $extraction bottom_substrate]]
        lappend counts [expr {[dict get $extraction plates] / $unit}]
    }
    lassign $counts array_cover full_cover
    list [expr {$array_cover < 0.015}] [expr {$full_cover > 0.04}]
} -result {1 1}

cleanupTests
