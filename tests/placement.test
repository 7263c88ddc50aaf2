source [file join [file dirname [file normalize [info script]]] common.tcl]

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

cleanupTests
