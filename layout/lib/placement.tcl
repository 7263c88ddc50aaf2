namespace eval placement {
    namespace export common_centroid mirrored fill given centroid moments positions
    variable iterations 300
    variable tenures {2 3 4 5 6}
}

# COMMON CENTROID
# Places the units of each device on a rows x columns grid so that every device's units share the centre
# of the grid. A slot and its image through the centre form a pair, and each device takes whole pairs.
# A device with an odd count also takes the centre slot, so at most one device may be odd, and only on
# a grid with an odd number of slots. Slots left over, the outermost pairs and an empty centre, become
# spare dummies (name "").
# Units are then traded between devices, two for two, to balance the second moments of devices with
# equal unit counts and to break up runs of one device (see balance). Every centroid stays on the
# centre, the odd device keeps the centre slot and spare slots stay where they are.
# devices: ordered list of name and unit count. The first device starts on the pair nearest the centre
# and keeps it unless a trade lowers the cost.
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

    # BALANCE
    set fixed {}
    if {[llength $odd] == 1} {
        set fixed [list $centre_slot]
    }
    set grid [balance $grid $devices $fixed]
    return [dict create rows $rows columns $columns slots $grid]
}

# MIRRORED COMMON CENTROID
# Places pairs of devices so that each device keeps the grid's centre and each device of a pair is the
# other's mirror image about the grid's vertical axis, as the two halves of a differential circuit need.
# The four slots (r, c), (r, C-1-c), (R-1-r, c) and (R-1-r, C-1-c) form an orbit. A pair takes a whole
# orbit, its first device the two slots on one diagonal and its second the other two, so a pair's count
# is even and the grid has an even number of rows. The first device takes the slots where row plus
# column is even, which makes a checkerboard where the columns are even too. A device of its own takes
# whole orbits, and the two slots of an orbit in the middle column of a grid with an odd number of
# columns where its count is not a multiple of four or no whole orbit is left. Devices take orbits in turn from the centre outward, and slots left over stay spare ("").
# pairs: list of first device, second device and the units of each; selves: list of name and units.
# Returns a dict with rows, columns and slots as common_centroid does.
proc placement::mirrored {pairs selves rows columns} {
    foreach {name value} [list rows $rows columns $columns] {
        if {![string is integer -strict $value] || $value < 1} {
            error "placement: $name must be a positive integer, not '$value'"
        }
    }
    if {$rows % 2} {
        error "placement: a mirrored placement needs an even number of rows, not $rows"
    }
    if {[llength $pairs] % 3 || [llength $selves] % 2 || [llength $pairs] + [llength $selves] == 0} {
        error "placement: pairs must be a list of two names and a unit count, selves of a name and a unit\
            count, not '$pairs' and '$selves'"
    }

    # REQUESTS
    set requests {}
    set names {}
    foreach {first second count} $pairs {
        lappend requests [list pair $first $second $count]
        lappend names $first $second
    }
    foreach {name count} $selves {
        lappend requests [list self $name "" $count]
        lappend names $name
    }
    foreach name $names {
        if {$name eq "" || [llength [lsearch -all -exact $names $name]] > 1} {
            error "placement: device name '$name' is empty or repeated"
        }
    }
    set need {}
    foreach request $requests {
        lassign $request kind first second count
        if {![string is integer -strict $count] || $count < 1 || $count % 2} {
            error "placement: device $first has unit count '$count', not a positive even integer"
        }
        lappend need $count
    }

    # ORBITS FROM THE CENTRE OUTWARD
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set orbits {}
    for {set row 0} {$row < $rows / 2} {incr row} {
        for {set column 0} {$column < ($columns + 1) / 2} {incr column} {
            set image_row [expr {$rows - 1 - $row}]
            set image_column [expr {$columns - 1 - $column}]
            set distance [expr {hypot($row - $centre_row, $column - $centre_column)}]
            if {$column == $image_column} {
                lappend orbits [list $distance $row $column 2]
            } else {
                lappend orbits [list $distance $row $column 4]
            }
        }
    }
    set orbits [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $orbits]]]

    # ASSIGN
    # need counts the units still owed to each request, to each device of a pair alike.
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrepeat $columns ""]
    }
    set taken [lrepeat [llength $orbits] 0]
    set owed [expr {[tcl::mathop::+ {*}$need] > 0}]
    while {$owed} {
        set owed 0
        set progress 0
        foreach request $requests index [lsearch -all $requests *] {
            lassign $request kind first second count
            set left [lindex $need $index]
            if {$left == 0} {
                continue
            }
            # A device of its own takes the two slots of a middle-column orbit where its count needs them,
            # and otherwise a whole orbit, or two middle-column orbits where no whole one is left.
            set chosen -1
            set sizes [expr {$kind eq "pair" ? {4} : ($left % 4 ? {2} : {4 2})}]
            foreach size_wanted $sizes {
                foreach orbit $orbits slot [lsearch -all $orbits *] {
                    lassign $orbit distance row column size
                    if {![lindex $taken $slot] && $size == $size_wanted} {
                        set chosen $slot
                        break
                    }
                }
                if {$chosen >= 0} {
                    break
                }
            }
            if {$chosen < 0} {
                error "placement: device $first finds no free slots for its units on a $rows x $columns grid"
            }
            lset taken $chosen 1
            lassign [lindex $orbits $chosen] distance row column size
            set image_row [expr {$rows - 1 - $row}]
            set image_column [expr {$columns - 1 - $column}]
            if {$kind eq "self"} {
                foreach {r c} [list $row $column $row $image_column $image_row $column $image_row $image_column] {
                    lset grid $r $c $first
                }
                lset need $index [expr {$left - $size}]
            } else {
                if {($row + $column) % 2 == 0} {
                    set one [list $row $column $image_row $image_column]
                    set other [list $row $image_column $image_row $column]
                } else {
                    set one [list $row $image_column $image_row $column]
                    set other [list $row $column $image_row $image_column]
                }
                foreach {r c} $one {
                    lset grid $r $c $first
                }
                foreach {r c} $other {
                    lset grid $r $c $second
                }
                lset need $index [expr {$left - 2}]
            }
            set progress 1
            if {[lindex $need $index] > 0} {
                set owed 1
            }
        }
    }
    return [dict create rows $rows columns $columns slots $grid]
}

# FILL SPARE SLOTS
# Places single units of devices that no centroid holds, such as bias devices of one unit, into spare
# slots of a placement. units: list of device name and a list of row and column pairs.
proc placement::fill {placement units} {
    set grid [dict get $placement slots]
    set rows [dict get $placement rows]
    set columns [dict get $placement columns]
    foreach {name slots} $units {
        if {$name eq "" || [llength $slots] == 0 || [llength $slots] % 2} {
            error "placement: fill needs a device name and row and column pairs, not '$name' '$slots'"
        }
        foreach {row column} $slots {
            if {![string is integer -strict $row] || ![string is integer -strict $column]
                || $row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
                error "placement: slot $row $column of device $name lies outside the $rows x $columns grid"
            }
            if {[lindex $grid $row $column] ne ""} {
                error "placement: slot $row $column of device $name holds [lindex $grid $row $column] already"
            }
            lset grid $row $column $name
        }
    }
    return [dict replace $placement slots $grid]
}

# GIVEN PLACEMENT
# Checks slots given row by row against the devices' unit counts and returns them as a placement.
# devices: list of name and unit count.
proc placement::given {slots devices} {
    if {[llength $slots] == 0} {
        error "placement: the given slots hold no row"
    }
    set columns [llength [lindex $slots 0]]
    foreach row $slots {
        if {[llength $row] != $columns || $columns == 0} {
            error "placement: the given rows are not all of one length: '$slots'"
        }
    }
    set counts [dict create]
    foreach slot [concat {*}$slots] {
        if {$slot ne ""} {
            dict incr counts $slot
        }
    }
    foreach {name count} $devices {
        set found [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
        if {$found != $count} {
            error "placement: device $name has $count units but $found given slots"
        }
        dict unset counts $name
    }
    if {[dict size $counts]} {
        error "placement: the given slots name [join [dict keys $counts] {, }], which are no devices"
    }
    return [dict create rows [llength $slots] columns $columns slots $slots]
}

# BALANCE THE MOMENTS
# Tabu search from the given grid. A move trades two units of one device for two units of another
# whose positions have the same vector sum, so both centroids stay where they are. Each step takes the
# move of least cost, the first in a fixed order among equals, even when it costs more than the present
# grid. A device may not move back into a slot it left within the last few steps (the tenure, taken in
# turn from tenures), unless that gives a grid cheaper than any seen. The search returns the cheapest
# grid seen, the earliest among equals. It stops after iterations steps, when every move is barred, or
# when a grid costs nothing.
# The cost compares first the spread of moments between devices of equal unit count, then the runs
# (see spread and runs). Spare slots and the fixed slots, given as row and column, never move.
# Returns the grid.
proc placement::balance {grid devices fixed} {
    variable iterations
    variable tenures
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]

    # POSITIONS ABOUT THE CENTRE
    # Positions count half pitches, so every sum is an integer and costs compare exactly.
    set owner [concat {*}$grid]
    set x {}
    set y {}
    set neighbours {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend x [expr {2 * $column - ($columns - 1)}]
            lappend y [expr {2 * $row - ($rows - 1)}]
            set adjacent {}
            foreach {step_row step_column} {-1 0 0 -1 0 1 1 0} {
                set next_row [expr {$row + $step_row}]
                set next_column [expr {$column + $step_column}]
                if {$next_row >= 0 && $next_row < $rows
                    && $next_column >= 0 && $next_column < $columns} {
                    lappend adjacent [expr {$next_row * $columns + $next_column}]
                }
            }
            lappend neighbours $adjacent
        }
    }
    set pinned {}
    foreach slot $fixed {
        lassign $slot row column
        lappend pinned [expr {$row * $columns + $column}]
    }

    # UNITS AND MOMENTS OF EACH DEVICE
    set names {}
    set units [dict create]
    set moments [dict create]
    set groups [dict create]
    foreach {name count} $devices {
        lappend names $name
        dict set units $name {}
        dict set moments $name {0 0 0}
        dict lappend groups $count $name
    }
    set index 0
    foreach name $owner position_x $x position_y $y {
        if {$name ne ""} {
            lassign [dict get $moments $name] xx yy xy
            dict set moments $name [list [expr {$xx + $position_x * $position_x}] \
                [expr {$yy + $position_y * $position_y}] [expr {$xy + $position_x * $position_y}]]
            if {$index ni $pinned} {
                dict lappend units $name $index
            }
        }
        incr index
    }
    set group_of [dict create]
    set spreads [dict create]
    dict for {count members} $groups {
        foreach name $members {
            dict set group_of $name $count
        }
        dict set spreads $count [spread [select $moments $members]]
    }
    set spread [tcl::mathop::+ {*}[dict values $spreads]]
    set runs [runs $owner $neighbours]
    set best_owner $owner
    set best_cost [list $spread $runs]
    set left [dict create]
    set pairs [dict create]
    foreach name $names {
        dict set pairs $name [pairs [dict get $units $name] $x $y]
    }

    # SEARCH
    # Where no device has more than two units, every move swaps two whole devices of two units, which
    # leaves the cost as it is, so the search is skipped.
    if {[tcl::mathfunc::max {*}[dict keys $groups]] <= 2} {
        return $grid
    }
    for {set iteration 0} {$iteration < $iterations && $best_cost ne {0 0}} {incr iteration} {
        set move {}
        foreach first $names {
            set first_group [dict get $group_of $first]
            set group_moments [select $moments [dict get $groups $first_group]]
            lassign [dict get $moments $first] first_xx first_yy first_xy
            foreach second [lrange $names [lsearch -exact $names $first]+1 end] {
                set second_group [dict get $group_of $second]
                set second_moments [select $moments [dict get $groups $second_group]]
                set second_pairs [dict get $pairs $second]
                lassign [dict get $moments $second] second_xx second_yy second_xy
                dict for {sum given_pairs} [dict get $pairs $first] {
                    if {![dict exists $second_pairs $sum]} {
                        continue
                    }
                    foreach given $given_pairs {
                        lassign $given given_one given_other given_xx given_yy given_xy
                        foreach taken [dict get $second_pairs $sum] {
                            lassign $taken taken_one taken_other taken_xx taken_yy taken_xy

                            # SPREAD AFTER THE MOVE
                            set trial_first [list \
                                [expr {$first_xx - $given_xx + $taken_xx}] \
                                [expr {$first_yy - $given_yy + $taken_yy}] \
                                [expr {$first_xy - $given_xy + $taken_xy}]]
                            set trial_second [list \
                                [expr {$second_xx - $taken_xx + $given_xx}] \
                                [expr {$second_yy - $taken_yy + $given_yy}] \
                                [expr {$second_xy - $taken_xy + $given_xy}]]
                            if {$second_group == $first_group} {
                                set trial_group [dict replace $group_moments \
                                    $first $trial_first $second $trial_second]
                                set trial_spread [expr {$spread - [dict get $spreads $first_group] \
                                    + [spread $trial_group]}]
                            } else {
                                set trial_spread [expr {$spread - [dict get $spreads $first_group] \
                                    - [dict get $spreads $second_group] \
                                    + [spread [dict replace $group_moments $first $trial_first]] \
                                    + [spread [dict replace $second_moments $second $trial_second]]}]
                            }
                            if {$move ne {} && $trial_spread > [lindex $move_cost 0]} {
                                continue
                            }

                            # RUNS AFTER THE MOVE
                            set changed [list $given_one $given_other $taken_one $taken_other]
                            set trial_runs [expr {$runs - [touching $owner $changed $neighbours]}]
                            lset owner $given_one $second
                            lset owner $given_other $second
                            lset owner $taken_one $first
                            lset owner $taken_other $first
                            incr trial_runs [touching $owner $changed $neighbours]
                            lset owner $given_one $first
                            lset owner $given_other $first
                            lset owner $taken_one $second
                            lset owner $taken_other $second
                            set trial_cost [list $trial_spread $trial_runs]
                            if {$move ne {} && ![lower $trial_cost $move_cost]} {
                                continue
                            }

                            # BARRED UNLESS CHEAPEST YET
                            if {![lower $trial_cost $best_cost]
                                && ([barred $left $second [list $given_one $given_other] $iteration]
                                || [barred $left $first [list $taken_one $taken_other] $iteration])} {
                                continue
                            }
                            set move [list $first $second $changed $trial_first $trial_second]
                            set move_cost $trial_cost
                        }
                    }
                }
            }
        }
        if {$move eq {}} {
            break
        }

        # TAKE THE MOVE
        # The tenure cycles through the list, because a fixed tenure lets the search fall into a loop
        # of moves as long as the tenure.
        lassign $move first second changed trial_first trial_second
        dict set moments $first $trial_first
        dict set moments $second $trial_second
        lassign $changed given_one given_other taken_one taken_other
        lassign $move_cost spread runs
        set until [expr {$iteration + [lindex $tenures [expr {$iteration % [llength $tenures]}]] + 1}]
        lset owner $given_one $second
        lset owner $given_other $second
        lset owner $taken_one $first
        lset owner $taken_other $first
        dict set left $first $given_one $until
        dict set left $first $given_other $until
        dict set left $second $taken_one $until
        dict set left $second $taken_other $until
        set given [list $given_one $given_other]
        set taken [list $taken_one $taken_other]
        foreach {name lost gained} [list $first $given $taken $second $taken $given] {
            set kept [lmap slot [dict get $units $name] {expr {$slot in $lost ? [continue] : $slot}}]
            dict set units $name [lsort -integer [concat $kept $gained]]
            dict set pairs $name [pairs [dict get $units $name] $x $y]
        }
        foreach count [lsort -unique [list [dict get $group_of $first] [dict get $group_of $second]]] {
            dict set spreads $count [spread [select $moments [dict get $groups $count]]]
        }
        if {[lower $move_cost $best_cost]} {
            set best_owner $owner
            set best_cost $move_cost
        }
    }

    # BACK TO ROWS
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $best_owner [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# PAIRS OF UNITS BY POSITION SUM
# Returns a dict from the vector sum of two unit positions, as x and y, to the pairs with that sum in
# slot order. A pair is its two slots and the sums of x*x, y*y and x*y over them.
proc placement::pairs {slots x y} {
    set pairs [dict create]
    set count [llength $slots]
    for {set first 0} {$first < $count} {incr first} {
        set one [lindex $slots $first]
        set one_x [lindex $x $one]
        set one_y [lindex $y $one]
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set other [lindex $slots $second]
            set other_x [lindex $x $other]
            set other_y [lindex $y $other]
            set sum [list [expr {$one_x + $other_x}] [expr {$one_y + $other_y}]]
            dict lappend pairs $sum [list $one $other \
                [expr {$one_x * $one_x + $other_x * $other_x}] \
                [expr {$one_y * $one_y + $other_y * $other_y}] \
                [expr {$one_x * $one_y + $other_x * $other_y}]]
        }
    }
    return $pairs
}

# SPREAD OF MOMENTS
# For each of the three moments, the greatest less the least over the devices, summed.
# moments: dict of device name to its sums of x*x, y*y and x*y.
proc placement::spread {moments} {
    lassign [lindex [dict values $moments] 0] least_xx least_yy least_xy
    lassign [list $least_xx $least_yy $least_xy] greatest_xx greatest_yy greatest_xy
    foreach values [dict values $moments] {
        lassign $values xx yy xy
        if {$xx < $least_xx} {set least_xx $xx}
        if {$xx > $greatest_xx} {set greatest_xx $xx}
        if {$yy < $least_yy} {set least_yy $yy}
        if {$yy > $greatest_yy} {set greatest_yy $yy}
        if {$xy < $least_xy} {set least_xy $xy}
        if {$xy > $greatest_xy} {set greatest_xy $xy}
    }
    return [expr {$greatest_xx - $least_xx + $greatest_yy - $least_yy + $greatest_xy - $least_xy}]
}

# MOMENTS OF CHOSEN DEVICES
proc placement::select {moments names} {
    set chosen [dict create]
    foreach name $names {
        dict set chosen $name [dict get $moments $name]
    }
    return $chosen
}

# RUNS
# Pairs of slots side by side or one above the other that hold the same device.
proc placement::runs {owner neighbours} {
    set runs 0
    set index 0
    foreach name $owner adjacent $neighbours {
        if {$name ne ""} {
            foreach other $adjacent {
                if {$other > $index && [lindex $owner $other] eq $name} {
                    incr runs
                }
            }
        }
        incr index
    }
    return $runs
}

# RUNS THROUGH CHOSEN SLOTS
# Runs with at least one slot among the given slots, each counted once.
proc placement::touching {owner slots neighbours} {
    set runs 0
    foreach slot $slots {
        set name [lindex $owner $slot]
        foreach other [lindex $neighbours $slot] {
            if {$other in $slots && $other < $slot} {
                continue
            }
            if {[lindex $owner $other] eq $name} {
                incr runs
            }
        }
    }
    return $runs
}

# BARRED MOVE
# Returns 1 if the device left one of the slots so recently that its tenure has not run out.
proc placement::barred {left name slots iteration} {
    foreach slot $slots {
        if {[dict exists $left $name $slot] && [dict get $left $name $slot] > $iteration} {
            return 1
        }
    }
    return 0
}

# COMPARE TWO COSTS
# Returns 1 if the first cost is lower, term by term in order.
proc placement::lower {cost other} {
    foreach term $cost against $other {
        if {$term != $against} {
            return [expr {$term < $against}]
        }
    }
    return 0
}

# UNITS OF ONE DEVICE
# Returns the row and column of each of the device's units in a placement.
proc placement::positions {placement name} {
    set positions {}
    set row 0
    foreach slots [dict get $placement slots] {
        set column 0
        foreach slot $slots {
            if {$slot eq $name} {
                lappend positions [list $row $column]
            }
            incr column
        }
        incr row
    }
    if {[llength $positions] == 0} {
        error "placement: device $name has no units in the placement"
    }
    return $positions
}

# CENTROID OF ONE DEVICE
# Returns the mean row and mean column of the device's units in a placement.
proc placement::centroid {placement name} {
    set rows 0.0
    set columns 0.0
    set positions [positions $placement $name]
    foreach position $positions {
        lassign $position row column
        set rows [expr {$rows + $row}]
        set columns [expr {$columns + $column}]
    }
    set count [llength $positions]
    return [list [expr {$rows / $count}] [expr {$columns / $count}]]
}

# SECOND MOMENTS OF ONE DEVICE
# Returns the sums of x*x, y*y and x*y over the device's units, with x along the columns and y along the
# rows, in unit pitches from the centre of the grid.
proc placement::moments {placement name} {
    set rows [dict get $placement rows]
    set columns [dict get $placement columns]
    set xx 0
    set yy 0
    set xy 0
    foreach position [positions $placement $name] {
        lassign $position row column
        set x [expr {2 * $column - ($columns - 1)}]
        set y [expr {2 * $row - ($rows - 1)}]
        incr xx [expr {$x * $x}]
        incr yy [expr {$y * $y}]
        incr xy [expr {$x * $y}]
    }
    return [list [expr {$xx / 4.0}] [expr {$yy / 4.0}] [expr {$xy / 4.0}]]
}
