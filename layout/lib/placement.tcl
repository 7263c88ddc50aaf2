namespace eval placement {
    namespace export common_centroid centroid
}

# COMMON CENTROID
# Places the units of each device on a rows x columns grid so that every device's units share the centre
# of the grid. A slot and its image through the centre form a pair, and each device takes whole pairs.
# A device with an odd count also takes the centre slot, so at most one device may be odd, and only on
# a grid with an odd number of slots. Slots left over, the outermost pairs and an empty centre, become
# spare dummies (name "").
# devices: ordered list of name and unit count; the first device gets the pair nearest the centre.
# Returns a dict with rows, columns and slots (a list of rows, each a list of device names).
proc placement::common_centroid {devices rows} {
    if {![string is integer -strict $rows] || $rows < 1} {
        error "placement: rows must be a positive integer, not '$rows'"
    }
    if {[llength $devices] == 0 || [llength $devices] % 2} {
        error "placement: devices must be a list of name and unit count, not '$devices'"
    }

    # CHECK THE REQUEST
    set total 0
    set odd {}
    set names {}
    foreach {name count} $devices {
        if {$name eq "" || $name in $names} {
            error "placement: device name '$name' is empty or repeated"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "placement: device $name has unit count '$count', not a positive integer"
        }
        lappend names $name
        incr total $count
        if {$count % 2} {
            lappend odd $name
        }
    }
    set columns [expr {($total + $rows - 1) / $rows}]
    set slots [expr {$rows * $columns}]
    set spare [expr {$slots - $total}]
    if {[llength $odd] > 1} {
        error "placement: devices [join $odd {, }] each have an odd number of units,\
            so their units cannot share one centre (only one device can hold the centre slot)"
    }
    if {[llength $odd] == 1 && $slots % 2 == 0} {
        error "placement: device [lindex $odd 0] has an odd number of units, so its units cannot share\
            one centre on a $rows x $columns grid, which has no centre slot"
    }

    # PAIRS FROM THE CENTRE OUTWARD
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set pairs {}
    set centre_slot {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set image_row [expr {$rows - 1 - $row}]
            set image_column [expr {$columns - 1 - $column}]
            if {$image_row == $row && $image_column == $column} {
                set centre_slot [list $row $column]
                continue
            }
            if {$row * $columns + $column > $image_row * $columns + $image_column} {
                continue
            }
            set distance [expr {hypot($row - $centre_row, $column - $centre_column)}]
            lappend pairs [list $distance $row $column $image_row $image_column]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]

    # ASSIGN
    # Devices take pairs in turn, so that units of different devices interleave from the centre outward.
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrepeat $columns ""]
    }
    if {[llength $odd] == 1} {
        lset grid {*}$centre_slot [lindex $odd 0]
    }
    set remaining {}
    foreach {name count} $devices {
        dict set remaining $name [expr {$count / 2}]
    }
    set next 0
    while {$next < ($total - [llength $odd]) / 2} {
        foreach name $names {
            if {[dict get $remaining $name] == 0} {
                continue
            }
            lassign [lindex $pairs $next] distance row column image_row image_column
            lset grid $row $column $name
            lset grid $image_row $image_column $name
            dict incr remaining $name -1
            incr next
        }
    }
    return [dict create rows $rows columns $columns slots $grid]
}

# CENTROID OF ONE DEVICE
# Returns the mean row and mean column of the device's units in a placement.
proc placement::centroid {placement name} {
    set rows 0.0
    set columns 0.0
    set count 0
    set row 0
    foreach slots [dict get $placement slots] {
        set column 0
        foreach slot $slots {
            if {$slot eq $name} {
                set rows [expr {$rows + $row}]
                set columns [expr {$columns + $column}]
                incr count
            }
            incr column
        }
        incr row
    }
    if {$count == 0} {
        error "placement: device $name has no units in the placement"
    }
    return [list [expr {$rows / $count}] [expr {$columns / $count}]]
}
