source [file join [file dirname [file normalize [info script]]] common.tcl]

# The capacitor array of six devices of four units on four rows.
set capacitors {C1P 4 CFP 4 C1N 4 CFN 4 CINP 4 CINN 4}

# The two costs that the placement lowers, found through its public procs. The first is the spread of
# each moment over devices of equal unit count, summed. The second counts the slot pairs side by side
# or one above the other that hold the same device.
proc cost {placement devices} {
    set groups {}
    foreach {name count} $devices {
        dict lappend groups $count $name
    }
    set spread 0.0
    dict for {count names} $groups {
        foreach term {0 1 2} {
            set values [lsort -real [lmap name $names {lindex [placement::moments $placement $name] $term}]]
            set spread [expr {$spread + [lindex $values end] - [lindex $values 0]}]
        }
    }
    set runs 0
    set slots [dict get $placement slots]
    set rows [llength $slots]
    set columns [llength [lindex $slots 0]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set name [lindex $slots $row $column]
            if {$name eq ""} {
                continue
            }
            if {$column + 1 < $columns && [lindex $slots $row $column+1] eq $name} {
                incr runs
            }
            if {$row + 1 < $rows && [lindex $slots $row+1 $column] eq $name} {
                incr runs
            }
        }
    }
    return [list $spread $runs]
}

# For each unit of one device, 1 if one of its four neighbours holds the other device.
proc beside {placement name other} {
    set slots [dict get $placement slots]
    set result {}
    for {set row 0} {$row < [llength $slots]} {incr row} {
        for {set column 0} {$column < [llength [lindex $slots 0]]} {incr column} {
            if {[lindex $slots $row $column] ne $name} {
                continue
            }
            set found 0
            foreach {next_row next_column} [list [expr {$row - 1}] $column [expr {$row + 1}] $column \
                    $row [expr {$column - 1}] $row [expr {$column + 1}]] {
                if {$next_row >= 0 && $next_column >= 0 && [lindex $slots $next_row $next_column] eq $other} {
                    set found 1
                }
            }
            lappend result $found
        }
    }
    return $result
}

# The slots of a placement with each device renamed to the device at the same place in another request.
proc relabel {placement from to} {
    set names [dict create "" ""]
    foreach {name count} $from {other count} $to {
        dict set names $name $other
    }
    return [lmap slots [dict get $placement slots] {lmap slot $slots {dict get $names $slot}}]
}

# Prints the grid and the moments of each device.
proc report {test placement devices} {
    foreach slots [dict get $placement slots] {
        puts "$test: [lmap slot $slots {expr {$slot eq "" ? "-" : $slot}}]"
    }
    foreach {name count} $devices {
        puts "$test: $name moments xx yy xy [placement::moments $placement $name]"
    }
}

# CENTRES OF UNEQUAL COUNTS
test placement-1.1 {four and two units in two rows share the centre} -body {
    set devices {A 4 B 2}
    set placement [placement::common_centroid $devices 2]
    expr {[centroids $placement $devices] eq [at_centre $devices 2 3]}
} -result 1

test placement-1.2 {the same request in the other order} -body {
    set devices {B 2 A 4}
    set placement [placement::common_centroid $devices 2]
    expr {[centroids $placement $devices] eq [at_centre $devices 2 3]}
} -result 1

test placement-1.3 {an odd device takes the centre slot of one row} -body {
    set devices {A 3 B 2}
    set placement [placement::common_centroid $devices 1]
    list [centroids $placement $devices] [lindex [dict get $placement slots] 0 2]
} -result {{A 0.0 2.0 B 0.0 2.0} A}

test placement-1.4 {the odd device last in the request} -body {
    set devices {B 2 A 3}
    set placement [placement::common_centroid $devices 1]
    list [centroids $placement $devices] [lindex [dict get $placement slots] 0 2]
} -result {{B 0.0 2.0 A 0.0 2.0} A}

test placement-1.5 {three unequal devices in every order} -body {
    set wrong {}
    foreach devices {{A 6 B 2 C 4} {A 6 C 4 B 2} {B 2 A 6 C 4} {B 2 C 4 A 6} {C 4 A 6 B 2} {C 4 B 2 A 6}} {
        set placement [placement::common_centroid $devices 2]
        if {[centroids $placement $devices] ne [at_centre $devices 2 6]} {
            lappend wrong $devices
        }
    }
    set wrong
} -result {}

test placement-1.6 {every unit is placed once} -body {
    unit_counts [placement::common_centroid {A 6 B 2 C 4} 3]
} -result {A 6 B 2 C 4}

test placement-1.7 {spare slots become dummies and keep the centre} -body {
    set devices {A 2 B 2}
    set placement [placement::common_centroid $devices 3]
    list [dict get $placement slots] [centroids $placement $devices]
} -result {{{B {}} {A A} {{} B}} {A 1.0 0.5 B 1.0 0.5}}

test placement-1.8 {the first device takes the pair nearest the centre} -body {
    set placement [placement::common_centroid {A 2 B 2 C 2} 1]
    dict get $placement slots
} -result {{C B A A B C}}

test placement-1.9 {the triode array request} -body {
    set devices {M101 2 MFP 2 MFN 2 M1 2 M2 2 MRP0 2 MRN0 2 MRP1 2 MRN1 2}
    set placement [placement::common_centroid $devices 2]
    expr {[centroids $placement $devices] eq [at_centre $devices 2 9]}
} -result 1

test placement-1.10 {two unequal devices in both orders} -body {
    set wrong {}
    foreach devices {{A 8 B 4} {B 4 A 8}} {
        set placement [placement::common_centroid $devices 2]
        if {[centroids $placement $devices] ne [at_centre $devices 2 6]} {
            lappend wrong $devices
        }
    }
    set wrong
} -result {}

test placement-1.11 {two pairs of unequal devices in both orders} -body {
    set wrong {}
    foreach devices {{A 4 B 4 C 8 D 8} {D 8 C 8 B 4 A 4}} {
        set placement [placement::common_centroid $devices 4]
        if {[centroids $placement $devices] ne [at_centre $devices 4 6]} {
            lappend wrong $devices
        }
    }
    set wrong
} -result {}

test placement-1.12 {an odd device keeps the centre slot while the others trade units} -body {
    set result {}
    foreach devices {{A 5 B 4 C 4 D 2} {D 2 C 4 B 4 A 5}} {
        set placement [placement::common_centroid $devices 3]
        lappend result [expr {[centroids $placement $devices] eq [at_centre $devices 3 5]}] \
            [lindex [dict get $placement slots] 1 2]
    }
    set result
} -result {1 A 1 A}

test placement-1.13 {the capacitor array} -body {
    set placement [placement::common_centroid $capacitors 4]
    list [centroids $placement $capacitors] [unit_counts $placement]
} -result {{C1P 1.5 2.5 CFP 1.5 2.5 C1N 1.5 2.5 CFN 1.5 2.5 CINP 1.5 2.5 CINN 1.5 2.5}\
    {C1N 4 C1P 4 CFN 4 CFP 4 CINN 4 CINP 4}}

# REQUESTS THAT CANNOT SHARE ONE CENTRE
test placement-2.1 {two devices of one unit each} -body {
    placement::common_centroid {A 1 B 1} 1
} -returnCodes error -result {placement: devices A, B each have an odd number of units, so their units cannot share one centre (only one device can hold the centre slot)}

test placement-2.2 {the same request in the other order} -body {
    placement::common_centroid {B 1 A 1} 2
} -returnCodes error -match glob -result {placement: devices B, A each have an odd number of units*}

test placement-2.3 {an odd device on a grid with no centre slot} -body {
    placement::common_centroid {A 3 B 2} 2
} -returnCodes error -result {placement: device A has an odd number of units, so its units cannot share one centre on a 2 x 3 grid, which has no centre slot}

# GARBLED REQUESTS
test placement-3.1 {no rows} -body {
    placement::common_centroid {A 2 B 2} 0
} -returnCodes error -result {placement: rows must be a positive integer, not '0'}

test placement-3.2 {rows that are not a number} -body {
    placement::common_centroid {A 2 B 2} two
} -returnCodes error -result {placement: rows must be a positive integer, not 'two'}

test placement-3.3 {a count that is not a number} -body {
    placement::common_centroid {A 2 B x} 1
} -returnCodes error -result {placement: device B has unit count 'x', not a positive integer}

test placement-3.4 {a count of zero} -body {
    placement::common_centroid {A 2 B 0} 1
} -returnCodes error -result {placement: device B has unit count '0', not a positive integer}

test placement-3.5 {a name without a count} -body {
    placement::common_centroid {A 2 B} 1
} -returnCodes error -result {placement: devices must be a list of name and unit count, not 'A 2 B'}

test placement-3.6 {a repeated name} -body {
    placement::common_centroid {A 2 A 2} 1
} -returnCodes error -result {placement: device name 'A' is empty or repeated}

test placement-3.7 {the centroid of a device that is not placed} -body {
    placement::centroid [placement::common_centroid {A 2 B 2} 1] C
} -returnCodes error -result {placement: device C has no units in the placement}

test placement-3.8 {the moments of a device that is not placed} -body {
    placement::moments [placement::common_centroid {A 2 B 2} 1] C
} -returnCodes error -result {placement: device C has no units in the placement}

test placement-3.9 {the capacitor array with a count in words} -body {
    placement::common_centroid {C1P 4 CFP four C1N 4 CFN 4 CINP 4 CINN 4} 4
} -returnCodes error -result {placement: device CFP has unit count 'four', not a positive integer}

# SECOND MOMENTS
test placement-4.1 {two devices of four units in two rows alternate as ABBA over BAAB} -body {
    set devices {A 4 B 4}
    set placement [placement::common_centroid $devices 2]
    report placement-4.1 $placement $devices
    list [expr {[dict get $placement slots] in {{{A B B A} {B A A B}} {{B A A B} {A B B A}}}}] \
        [placement::moments $placement A] [placement::moments $placement B]
} -result {1 {5.0 1.0 0.0} {5.0 1.0 0.0}}

# An enumeration of every way to split this grid into six sets of four slots centred on its centre
# finds none with a spread of moments below 7 unit pitches squared.
test placement-4.2 {the capacitor array reaches the least spread of moments} -body {
    set placement [placement::common_centroid $capacitors 4]
    report placement-4.2 $placement $capacitors
    cost $placement $capacitors
} -result {7.0 2}

test placement-4.3 {the capacitor array puts CFP beside each C1P unit and CFN beside each C1N unit} -body {
    set placement [placement::common_centroid $capacitors 4]
    list [beside $placement C1P CFP] [beside $placement C1N CFN]
} -result {{1 1 1 1} {1 1 1 1}}

test placement-4.4 {a row breaks its run and gives moments in unit pitches about its centre} -body {
    set placement [placement::common_centroid {A 3 B 2} 1]
    list [dict get $placement slots] [placement::moments $placement A] [placement::moments $placement B]
} -result {{{A B A B A}} {8.0 0.0 0.0} {2.0 0.0 0.0}}

# CELLS OF THE PROJECT
# With one point pair a device every assignment has the same moments, so these grids stay as they were
# before the trades.
test placement-5.1 {the cc_pair request keeps its grid} -body {
    dict get [placement::common_centroid {MA 2 MB 2} 2] slots
} -result {{MA MB} {MB MA}}

test placement-5.2 {the triode array request keeps M101 in the centre column and the twins mirrored} -body {
    dict get [placement::common_centroid {M101 2 MFP 2 MFN 2 M1 2 M2 2 MRP0 2 MRN0 2 MRP1 2 MRN1 2} 2] slots
} -result {{MRP1 MRP0 M1 MFP M101 MFN M2 MRN0 MRN1} {MRN1 MRN0 M2 MFN M101 MFP M1 MRP0 MRP1}}

# ORDER OF THE REQUEST
test placement-6.1 {devices of equal count in the other order give the same grid relabelled} -body {
    set reversed {CINN 4 CINP 4 CFN 4 C1N 4 CFP 4 C1P 4}
    set forward [relabel [placement::common_centroid $capacitors 4] $capacitors $reversed]
    expr {$forward eq [dict get [placement::common_centroid $reversed 4] slots]}
} -result 1

test placement-6.2 {two devices of four units in both orders} -body {
    list [dict get [placement::common_centroid {A 4 B 4} 2] slots] \
        [dict get [placement::common_centroid {B 4 A 4} 2] slots]
} -result {{{B A A B} {A B B A}} {{A B B A} {B A A B}}}

test placement-6.3 {unequal counts in every order reach the same cost} -body {
    set costs {}
    foreach devices {{A 6 B 2 C 4} {A 6 C 4 B 2} {B 2 A 6 C 4} {B 2 C 4 A 6} {C 4 A 6 B 2} {C 4 B 2 A 6}} {
        lappend costs [cost [placement::common_centroid $devices 3] $devices]
    }
    foreach devices {{A 4 B 2} {B 2 A 4}} {
        lappend costs [cost [placement::common_centroid $devices 2] $devices]
    }
    lsort -unique $costs
} -result {{0.0 1} {0.0 3}}

test placement-6.4 {a lower cost wins in either order, the spread before the runs} -body {
    list [placement::lower {0 5} {4 0}] [placement::lower {4 0} {0 5}] \
        [placement::lower {4 1} {4 2}] [placement::lower {4 2} {4 1}] [placement::lower {4 2} {4 2}]
} -result {1 0 1 0 0}

test placement-6.5 {the spread of moments with the extremes in any order} -body {
    list [placement::spread {A {8 0 2} B {4 4 -2} C {6 2 0}}] \
        [placement::spread {C {6 2 0} B {4 4 -2} A {8 0 2}}] \
        [placement::spread {B {4 4 -2} C {6 2 0} A {8 0 2}}]
} -result {12 12 12}

test placement-6.6 {the same request twice gives the same grid} -body {
    expr {[placement::common_centroid $capacitors 4] eq [placement::common_centroid $capacitors 4]}
} -result 1

# BOUND ON THE SEARCH
test placement-7.1 {with no steps the pairs stay as first handed out} -setup {
    set iterations $placement::iterations
    set placement::iterations 0
} -body {
    dict get [placement::common_centroid {A 4 B 4} 2] slots
} -cleanup {
    set placement::iterations $iterations
} -result {{A A B B} {B B A A}}

test placement-7.2 {a search cut short keeps its cheapest grid with every centroid on the centre} -setup {
    set iterations $placement::iterations
} -body {
    set placement::iterations 0
    set start [cost [placement::common_centroid $capacitors 4] $capacitors]
    puts "placement-7.2: the capacitor array as first handed out has a spread of [lindex $start 0] and [lindex $start 1] runs"
    set placement::iterations 3
    set placement [placement::common_centroid $capacitors 4]
    list [expr {[centroids $placement $capacitors] eq [at_centre $capacitors 4 6]}] \
        [expr {[lindex [cost $placement $capacitors] 0] < [lindex $start 0]}]
} -cleanup {
    set placement::iterations $iterations
} -result {1 1}

# MIRRORED COMMON CENTROID
# Whether every unit of each pair's first device has a unit of the second at its mirror image in the
# same row, and every device of its own is its own image.
proc mirrored {placement pairs selves} {
    set slots [dict get $placement slots]
    set columns [dict get $placement columns]
    set images [dict create]
    foreach {first second count} $pairs {
        dict set images $first $second
        dict set images $second $first
    }
    foreach {name count} $selves {
        dict set images $name $name
    }
    foreach row $slots {
        foreach slot $row image [lreverse $row] {
            if {$slot ne "" && [dict exists $images $slot] && [dict get $images $slot] ne $image} {
                return 0
            }
        }
    }
    return 1
}

test placement-8.1 {two devices on an even grid make a checkerboard} -body {
    dict get [placement::mirrored {A B 8} {} 2 8] slots
} -result {{A B A B A B A B} {B A B A B A B A}}

test placement-8.2 {every pair is mirrored and every device keeps the centre} -body {
    set pairs {SP SN 8 CP CN 6 DA DB 2}
    set placement [placement::mirrored $pairs {} 4 9]
    list [mirrored $placement $pairs {}] [lsort -unique [lmap name {SP SN CP CN DA DB} {
        placement::centroid $placement $name
    }]] [llength [placement::positions $placement SP]]
} -result {1 {{1.5 4.0}} 8}

test placement-8.3 {a device of its own takes the middle column where its count needs two slots} -body {
    set placement [placement::mirrored {LP LN 4} {CT 6} 2 7]
    list [mirrored $placement {LP LN 4} {CT 6}] [placement::centroid $placement CT] \
        [lsort -unique [lmap position [placement::positions $placement CT] {
            expr {[lindex $position 1] == 3 ? "middle" : "side"}
        }]]
} -result {1 {0.5 3.0} {middle side}}

test placement-8.4 {a device of its own takes two middle-column orbits where no whole orbit is left} -body {
    dict get [placement::mirrored {} {T 20} 4 5] slots
} -result [lrepeat 4 {T T T T T}]

test placement-8.5 {an odd number of rows is refused} -body {
    placement::mirrored {A B 6} {} 3 4
} -returnCodes error -result {placement: a mirrored placement needs an even number of rows, not 3}

test placement-8.6 {an odd unit count is refused} -body {
    placement::mirrored {A B 3} {} 2 4
} -returnCodes error -result {placement: device A has unit count '3', not a positive even integer}

test placement-8.7 {a grid too small for the units is refused} -body {
    placement::mirrored {A B 6} {} 2 4
} -returnCodes error -result {placement: device A finds no free slots for its units on a 2 x 4 grid}

test placement-8.8 {a repeated name is refused} -body {
    placement::mirrored {A B 2} {A 4} 2 4
} -returnCodes error -result {placement: device name 'A' is empty or repeated}

test placement-8.9 {a garbled request is refused} -body {
    placement::mirrored {A B} {} 2 4
} -returnCodes error -match glob -result {placement: pairs must be a list of two names and a unit count*}

# FILL AND GIVEN SLOTS
test placement-9.1 {fill puts single units into spare slots} -body {
    dict get [placement::fill [placement::mirrored {A B 2} {} 2 3] {X {0 1} Y {1 1}}] slots
} -result {{A X B} {B Y A}}

test placement-9.2 {fill refuses a slot that a device holds} -body {
    placement::fill [placement::mirrored {A B 2} {} 2 3] {X {0 0}}
} -returnCodes error -result {placement: slot 0 0 of device X holds A already}

test placement-9.3 {fill refuses a slot outside the grid} -body {
    placement::fill [placement::mirrored {A B 2} {} 2 3] {X {2 1}}
} -returnCodes error -result {placement: slot 2 1 of device X lies outside the 2 x 3 grid}

test placement-9.4 {given slots with the counts of the devices are a placement} -body {
    set placement [placement::given {{A B ""} {B A C}} {A 2 B 2 C 1}]
    list [dict get $placement rows] [dict get $placement columns] [placement::positions $placement C]
} -result {2 3 {{1 2}}}

test placement-9.5 {given slots with one unit too few or too many are refused, either device first} -body {
    list [catch {placement::given {{A B ""} {B A C}} {A 2 B 3 C 1}} one] $one \
        [catch {placement::given {{A B ""} {B A C}} {A 1 B 2 C 1}} other] $other
} -result {1 {placement: device B has 3 units but 2 given slots} 1 {placement: device A has 1 units but 2 given slots}}

test placement-9.6 {given slots naming no device or rows of two lengths are refused} -body {
    list [catch {placement::given {{A B Z}} {A 1 B 1}} one] $one \
        [catch {placement::given {{A B} {A}} {A 2 B 1}} other] $other
} -result {1 {placement: the given slots name Z, which are no devices} 1 {placement: the given rows are not all of one length: '{A B} {A}'}}

cleanupTests
