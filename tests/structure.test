source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project layout lib structure.tcl]
source [file join $project layout lib cascoded_mirror.tcl]
source [file join $project layout cells reference_mirror.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set project_sizes [sizes::read [file join $project sizing sizes.tcl]]

# Two devices of two units, as in the cases structure_closed and its variants.
set pair {name case body VSS devices {MA {units 2 d DA g GA s S} MB {units 2 d DB g GB s S}}}

# The breaks of one case, a .mag and an .ext file of tests/cases.
proc breaks {cell mag {ext ""}} {
    if {$ext eq ""} {
        set ext $mag
    }
    set result [structure::check $cell [file join $::cases structure_$mag.mag] [file join $::cases structure_$ext.ext]]
    return [dict get $result breaks]
}

# GUARD RINGS
test structure-1.1 {a closed ring around a pair with its dummies passes} -body {
    set result [structure::check $pair [file join $cases structure_closed.mag] [file join $cases structure_closed.ext]]
    list [dict get $result breaks] [dict get $result units] [dict get $result dummies] [dict get $result rows] \
        [dict get $result rings]
} -result {{} 8 4 2 1}

test structure-1.2 {a tap gap of one grid step opens the ring} -body {
    breaks $pair tap_gap closed
} -match glob -result {{the guard ring from 0.000, 0.000 to 0.800, 0.600 um is open on tap: a fill from outside reaches 8 devices*} *}

test structure-1.3 {a metal1 gap of one grid step over closed tap opens the ring on metal1 alone} -body {
    set found [breaks $pair metal1_gap closed]
    list [llength $found] [string match {*is open on metal1: a fill from outside reaches 8 devices*} [lindex $found 0]]
} -result {1 1}

test structure-1.4 {a device outside every ring is a break} -body {
    breaks $pair outside
} -result {{the device at (1.025, 0.375) um lies inside no guard ring}}

# CENTROIDS
test structure-2.1 {centroids 31/30 pitch off the centre in x are breaks, each named} -body {
    breaks $pair centroid_x
} -result {{centroid of MA is 0.1550 um off the common centre in x and 0.1000 um in y, past one grid step of 0.005 um} {centroid of MB is -0.1550 um off the common centre in x and -0.1000 um in y, past one grid step of 0.005 um}}

test structure-2.2 {centroids 82.5/80 pitch off the centre in y are breaks} -body {
    breaks $pair centroid_y
} -result {{centroid of MA is 0.0000 um off the common centre in x and 0.4125 um in y, past one grid step of 0.005 um} {centroid of MB is 0.0000 um off the common centre in x and -0.4125 um in y, past one grid step of 0.005 um}}

test structure-2.3 {centroids one unit pitch off the centre are breaks} -body {
    breaks $pair centroid_limit
} -result {{centroid of MA is 0.1500 um off the common centre in x and 0.1000 um in y, past one grid step of 0.005 um} {centroid of MB is -0.1500 um off the common centre in x and -0.1000 um in y, past one grid step of 0.005 um}}

# MA is 0.05 um off the centre, MB 0.075 um and MC 0.05 um, on one row.
foreach {number order} {4 {MA MB MC} 5 {MB MA MC} 6 {MC MA MB}} {
    test structure-2.$number "the worst centroid is MB with the devices in the order $order" -body {
        set devices {}
        foreach device $order {
            set letter [string index $device end]
            set units [expr {$device eq "MA" ? 2 : 4}]
            dict set devices $device [dict create units $units d D$letter g G$letter s S]
        }
        set cell [dict create name case body VSS devices $devices]
        set result [structure::check $cell [file join $cases structure_worst.mag] [file join $cases structure_worst.ext]]
        set worst [dict get $result worst]
        list [llength [dict get $result breaks]] [dict get $worst device] [dict get $worst dx] [dict get $worst dy]
    } -result {3 MB -0.075 0.0}
}

test structure-2.7 {devices on the same nets are one device of the layout} -body {
    set cell [dict create name triode body VSS devices {
        MR0 {units 2 d O g R s S} MR1 {units 2 d O g R s S} MF {units 2 d O g T s S}}]
    dict get [lindex [structure::groups $cell] 0] devices
} -result {MR0+MR1 {g R sd {O S}} MF {g T sd {O S}}}

test structure-2.8 {a device of the description without a unit in the layout fails} -body {
    set cell [dict replace $pair devices [dict merge [dict get $pair devices] {MC {units 2 d DC g GC s S}}]]
    structure::check $cell [file join $cases structure_closed.mag] [file join $cases structure_closed.ext]
} -returnCodes error -result {structure: case: device MC has no unit in the layout}

test structure-2.9 {a unit on nets of no device and no dummy is a break} -body {
    set cell [dict replace $pair devices {MA {units 2 d DA g GA s S}}]
    breaks $cell closed
} -result {{the unit at (0.475, 0.375) um on GB S DB is neither a device of the group nor a dummy} {the unit at (0.325, 0.175) um on GB DB S is neither a device of the group nor a dummy}}

test structure-2.10 {centroids exactly one grid step off the centre pass} -body {
    set result [structure::check $pair [file join $cases structure_step_at.mag] [file join $cases structure_step_at.ext]]
    list [dict get $result breaks] [dict get [dict get $result worst] dx]
} -result {{} 0.005}

test structure-2.11 {centroids just past one grid step off the centre are breaks} -body {
    breaks $pair step_past
} -result {{centroid of MA is 0.0063 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um} {centroid of MB is -0.0063 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um}}

test structure-2.12 {two devices that trade a unit move both centroids} -body {
    breaks $pair closed trade
} -result {{centroid of MA is 0.0750 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um} {centroid of MB is -0.0750 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um}}

# ROWS
test structure-3.5 {a unit moved off its row's line is a break of its own} -body {
    breaks $pair off_row
} -result {{the unit of MA at (0.325, 0.385) um is 0.010 um off the line of its row at y = 0.375 um}}

test structure-3.6 {a row whose units stand on two lines in equal numbers is a break} -body {
    breaks $pair row_tie
} -result {{the row from y = 0.350 to 0.410 um has no line that most of its units share}}

# The line is the height most units share, in any order of the units.
foreach {number heights} {7 {150 150 154} 8 {154 150 150} 9 {150 154 150}} {
    test structure-3.$number "the line of units at heights $heights is 150" -body {
        structure::line [lmap y $heights {dict create y $y}] y
    } -result 150
}

test structure-3.10 {units on two heights in equal numbers have no line} -body {
    structure::line [lmap y {154 150} {dict create y $y}] y
} -result {}

test structure-3.11 {a dummy off its row's line is named as a dummy} -body {
    set units [structure::units [structure::read_mag [file join $cases structure_row_tie.mag]] \
        [structure::read_ext [file join $cases structure_row_tie.ext]] VSS]
    set top [lindex [structure::rows $units] 0]
    structure::off_line [list [lrange $top 0 2] [lmap index {0 1 3} {lindex $top $index}]] {}
} -result {{the unit on GB S DB at (0.475, 0.385) um is 0.010 um off the line of its row at y = 0.375 um} {the dummy at (0.625, 0.385) um is 0.010 um off the line of its row at y = 0.375 um}}

# DUMMIES
test structure-3.1 {a row without its left dummy is a break} -body {
    breaks $pair left_dummy
} -result {{the row at y = 0.175 um has no dummy at its left end}}

test structure-3.2 {a row without its right dummy is a break} -body {
    breaks $pair right_dummy
} -result {{the row at y = 0.375 um has no dummy at its right end}}

set capacitors {name case body VSS capacitors {CA {units 2 top T bottom BA} CB {units 2 top T bottom BB}}}

test structure-3.3 {a closed ring of dummy capacitors passes} -body {
    set result [structure::check $capacitors [file join $cases structure_mim_ring.mag] \
        [file join $cases structure_mim_ring.ext]]
    list [dict get $result breaks] [dict get $result units] [dict get $result dummies] [dict get $result rows]
} -result {{} 16 12 4}

test structure-3.4 {a capacitor unit in the dummy ring's top row is a break, and moves the centroids} -body {
    breaks $capacitors mim_ring mim_top
} -result {{centroid of CA is 0.0000 um off the common centre in x and 0.0375 um in y, past one grid step of 0.005 um} {centroid of CB is 0.0000 um off the common centre in x and -0.0375 um in y, past one grid step of 0.005 um} {the dummy ring's top row holds a capacitor unit at (0.325, 0.625) um}}

test structure-3.12 {a dummy missing from the middle of the dummy ring's top row is a break} -body {
    breaks $capacitors mim_gap
} -result {{the dummy ring's top row has no unit in the column at x = 0.325 um}}

test structure-3.13 {a row without its dummy at the ring's left side is a break twice} -body {
    breaks $capacitors mim_side
} -result {{the dummy ring's left side has no unit in the row at y = 0.475 um} {the row at y = 0.475 um has no dummy at its left end}}

# INPUTS
test structure-4.1 {a missing layout file fails} -body {
    breaks $pair missing closed
} -returnCodes error -match glob -result {structure: there is no file */structure_missing.mag}

test structure-4.2 {a missing record file fails} -body {
    breaks $pair closed missing
} -returnCodes error -match glob -result {structure: there is no file */structure_missing.ext}

test structure-4.3 {a garbled rectangle fails} -body {
    breaks $pair garbled closed
} -returnCodes error -match glob -result {*structure_garbled.mag:7: unreadable rectangle 'rect 30 30 40'}

test structure-4.4 {a device record with a cut terminal list fails} -body {
    breaks $pair closed garbled
} -returnCodes error -match glob -result {*structure_garbled.ext:11: unreadable terminal list in *}

test structure-4.5 {an empty cell fails} -body {
    breaks $pair empty
} -returnCodes error -result {structure: case: the layout has no device}

test structure-4.6 {a layout with a subcell fails, since its geometry would go unread} -body {
    breaks $pair subcell closed
} -returnCodes error -match glob -result {*structure_subcell.mag:5: the layout holds a subcell*}

test structure-4.7 {a description without a matched group fails} -body {
    structure::groups {name case body VSS devices {}}
} -returnCodes error -result {structure: case: the description holds no matched group}

test structure-4.8 {a record kind that the check does not know fails} -body {
    breaks $pair closed unknown
} -returnCodes error -match glob -result {*structure_unknown.ext:6: unreadable line 'fet nfet*}

test structure-4.9 {records that name a subcell fail, since its devices would go unread} -body {
    breaks $pair closed subcell
} -returnCodes error -match glob -result {*structure_subcell.ext:6: the records name a subcell*}

test structure-4.10 {a text file that is not a .mag file fails} -body {
    structure::read_mag [file join $cases structure_closed.ext]
} -returnCodes error -match glob -result {*is not a .mag file*}

# THE TRIODE ARRAY
# The triode array is built and flattened once, into a folder that the end of this file deletes.
set triode_folder [file join [temporaryDirectory] structure_triode]
file delete -force $triode_folder

proc triode_flat {} {
    set folder $::triode_folder
    if {![file exists [file join $folder triode_array_flat.ext]]} {
        exec magic -dnull -noconsole -rcfile $::magicrc [file join $::project layout build.tcl] triode_array \
            [file join $::project sizing sizes.tcl] $folder < /dev/null 2>@1
        exec magic -dnull -noconsole -rcfile $::magicrc [file join $::project layout flatten.tcl] triode_array \
            [file join $folder gds triode_array.gds] $folder < /dev/null 2>@1
    }
    return [file join $folder triode_array_flat]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A mutation of the flat triode array, written beside it as NAME.mag and NAME.ext. Each change is
# "move GATE INDEX DX DY", which moves the channel and the record of the INDEX-th unit on that gate
# net by DX and DY internal units, or "trade GATE INDEX GATE INDEX", which trades the nets of two units.
# Returns the breaks of the check on the mutated files.
proc triode_mutation {name changes} {
    set flat [triode_flat]
    set mag [split [read_text $flat.mag] \n]
    set ext [split [read_text $flat.ext] \n]
    set records {}
    foreach line $ext {
        if {[lindex $line 0] eq "device"} {
            dict lappend records [lindex $line 10] [lsearch -exact $ext $line]
        }
    }
    foreach change $changes {
        switch -- [lindex $change 0] {
            move {
                lassign $change - gate index dx dy
                set at [lindex [dict get $records $gate] $index]
                set record [lindex $ext $at]
                lassign [lrange $record 3 6] x0 y0 x1 y1
                set first [lsearch -exact $mag "<< nmos >>"]
                set rectangle [lsearch -glob -start $first $mag "rect $x0 $y0 *"]
                lassign [lindex $mag $rectangle] - a0 b0 a1 b1
                lset mag $rectangle "rect [expr {$a0 + $dx}] [expr {$b0 + $dy}] [expr {$a1 + $dx}] [expr {$b1 + $dy}]"
                set moved [lreplace $record 3 6 [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
                lset ext $at $moved
            }
            trade {
                lassign $change - gate index other_gate other_index
                set first [lindex [dict get $records $gate] $index]
                set second [lindex [dict get $records $other_gate] $other_index]
                set a [lindex $ext $first]
                set b [lindex $ext $second]
                lset ext $first [concat [lrange $a 0 6] [lrange $b 7 end]]
                lset ext $second [concat [lrange $b 0 6] [lrange $a 7 end]]
            }
        }
    }
    set path [file join $::triode_folder $name]
    write_text $path.mag [join $mag \n]
    write_text $path.ext [join $ext \n]
    set cell [cell::triode_array $::project_sizes]
    return [dict get [structure::check $cell $path.mag $path.ext] breaks]
}

# The least step between neighbours in a row and between the lines of rows, in half units.
proc layout_pitch {rows} {
    set across {}
    foreach row $rows {
        set xs [lsort -integer -unique [lmap unit $row {dict get $unit x}]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            lappend across [expr {[lindex $xs $i] - [lindex $xs $i-1]}]
        }
    }
    set lines [lmap row $rows {structure::line $row y}]
    set down {}
    for {set i 1} {$i < [llength $lines]} {incr i} {
        lappend down [expr {[lindex $lines $i-1] - [lindex $lines $i]}]
    }
    return [list [tcl::mathfunc::min {*}$across] [tcl::mathfunc::min {*}$down]]
}

# The check's units and centroids of the built triode array against the placement that the description
# gives: the layout's rows run from the top and its columns from the left dummy.
test structure-5.1 {the check finds the triode array's units and centroids where the placement puts them} -body {
    set flat [triode_flat]
    set cell [cell::triode_array $project_sizes]
    set placement [common_centroid::check $cell]
    set layout [structure::read_mag $flat.mag]
    set units [structure::units $layout [structure::read_ext $flat.ext] VSS]
    set group [lindex [structure::groups $cell] 0]
    set rows [structure::rows $units]
    lassign [layout_pitch $rows] across down
    set left [dict get [lindex $rows 0 0] x]
    set top [dict get [lindex $rows 0 0] y]

    # Unit positions in columns and rows, against the placement's with the left dummy as column 0.
    set mismatches {}
    dict for {device terminals} [dict get $cell devices] {
        set signature [structure::signature mos $terminals]
        set found {}
        foreach unit $units {
            if {[dict get $unit signature] eq $signature} {
                lappend found [list [expr {($top - [dict get $unit y]) / $down}] \
                    [expr {([dict get $unit x] - $left) / $across}]]
            }
        }
        set expected {}
        foreach device_sharing [dict keys [dict get $group devices]] {
            if {$device in [split $device_sharing +]} {
                foreach name [split $device_sharing +] {
                    foreach position [placement::positions $placement $name] {
                        lassign $position row column
                        lappend expected [list $row [expr {$column + 1}]]
                    }
                }
            }
        }
        if {[lsort $found] ne [lsort $expected]} {
            lappend mismatches $device $found $expected
        }
    }

    # Centroids in um from the centre of the grid, from the check and from the placement.
    set columns [dict get $placement columns]
    set grid_rows [dict get $placement rows]
    set centroids {}
    foreach centroid [structure::centroids $group $units] {
        set names [split [dict get $centroid device] +]
        set sum_row 0.0
        set sum_column 0.0
        foreach name $names {
            lassign [placement::centroid $placement $name] row column
            set sum_row [expr {$sum_row + $row}]
            set sum_column [expr {$sum_column + $column}]
        }
        set expected_dx [expr {($sum_column / [llength $names] - ($columns - 1) / 2.0) * $across * 0.0025}]
        set expected_dy [expr {-($sum_row / [llength $names] - ($grid_rows - 1) / 2.0) * $down * 0.0025}]
        if {abs([dict get $centroid dx] - $expected_dx) > 1e-9 || abs([dict get $centroid dy] - $expected_dy) > 1e-9} {
            lappend mismatches [dict get $centroid device] [dict get $centroid dx] [dict get $centroid dy] \
                $expected_dx $expected_dy
        }
        lappend centroids [dict get $centroid device]
    }

    # The unit's channel is L long across the row, so one internal unit is 0.005 um.
    lassign [dict get [lindex $units 0] region] x0 y0 x1 y1
    list $mismatches $centroids [structure::micron [expr {2 * ($x1 - $x0)}]] [dict get $cell l] \
        [expr {$across / 2 * 0.005}]
} -result {{} {M101 MFP MFN M1 M2 MRP0+MRP1 MRN0+MRN1} 4.800 4.8 5.78}

# Mutations of the built triode array in its flat files.
test structure-5.2 {a unit of M1 moved 0.145 um across moves every centroid past one grid step} -body {
    set found [triode_mutation moved_across {{move D1 0 29 0}}]
    list [llength $found] [lsearch -inline -glob $found {centroid of M1 *}]
} -result {7 {centroid of M1 is 0.0644 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um}}

test structure-5.3 {a unit of M1 moved 0.01 um up is off its row's line and nothing else} -body {
    triode_mutation moved_up {{move D1 0 0 2}}
} -result {{the unit of M1 at (43.150, -14.600) um is 0.010 um off the line of its row at y = -14.610 um}}

test structure-5.4 {a unit of M1 moved 0.27 um up is off its row's line, and its row keeps its dummies} -body {
    set found [triode_mutation moved_up_far {{move D1 0 0 54}}]
    list [lsearch -all -inline -glob $found {*dummy*}] [lsearch -inline -glob $found {the unit of M1 *}]
} -result {{} {the unit of M1 at (43.150, -14.340) um is 0.270 um off the line of its row at y = -14.610 um}}

test structure-5.5 {units of M1 and M2 traded between the two devices move both centroids} -body {
    set found [triode_mutation traded {{trade D1 0 D2 0}}]
    list [llength $found] [lsearch -all -inline -regexp $found {centroid of M[12] }]
} -result {2 {{centroid of M1 is -11.5600 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um} {centroid of M2 is 11.5600 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um}}}


# SEVERAL GROUPS AND BODIES
# Two groups of two devices in one ring, each row centred on its own centre, as in the case structure_groups.
set groups {name case body VSS groups {
    {name a w 1 l 1 rows 1 devices {MA {units 2 d DA g GA s S} MB {units 2 d DB g GB s S}}}
    {name b w 2 l 1 rows 1 devices {MC {units 2 d DC g GC s S} MD {units 2 d DD g GD s S}}}}}

# An nfet block in a p-tap ring below a pfet block in an n-tap ring, as in the case structure_bodies.
set bodies {name case blocks {
    {name n body VSS devices {MA {units 2 d DA g GA s S} MB {units 2 d DB g GB s S}}}
    {name p body VDD devices {MC {units 2 d DC g GC s VDD} MD {units 2 d DD g GD s VDD}}}}}

test structure-7.1 {each group's devices share their own group's centre} -body {
    set result [structure::check $groups [file join $cases structure_groups.mag] [file join $cases structure_groups.ext]]
    list [dict get $result breaks] [dict get $result units] [dict get $result rows] [dict get $result rings]
} -result {{} 12 2 1}

test structure-7.2 {the same units read as one group are off one common centre} -body {
    set cell [dict create name case body VSS devices [dict merge {*}[lmap group [dict get $groups groups] {
        dict get $group devices
    }]]]
    lmap message [breaks $cell groups] {lindex $message 2}
} -result {MA MB MC MD}

test structure-7.3 {a unit of the second group moved 5 grid steps puts that group just past one grid step} -body {
    breaks $groups groups_past
} -result {{centroid of MC is 0.0063 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um} {centroid of MD is -0.0063 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um}}

test structure-7.4 {two blocks of two bodies, each in its own ring, pass} -body {
    set result [structure::check $bodies [file join $cases structure_bodies.mag] [file join $cases structure_bodies.ext]]
    list [dict get $result breaks] [dict get $result units] [dict get $result dummies] [dict get $result rings]
} -result {{} 12 4 2}

test structure-7.5 {nets named through a subcell's instance keep the description's names} -body {
    lsort -unique [lmap device [structure::read_ext [file join $cases structure_bodies.ext]] {
        dict get $device nets g
    }]
} -result {GA GB GC GD VDD VSS}

test structure-7.6 {a row end with its gate on the other body is no dummy} -body {
    breaks $bodies bodies bodies_mixed
} -result {{the unit at (0.750, 0.150) um on VDD VSS VSS is neither a device of the group nor a dummy} {the row at y = 0.150 um has no dummy at its right end}}

test structure-7.7 {a dummy on the other body inside a ring is a break of the ring} -body {
    breaks $bodies bodies bodies_swapped
} -result {{the guard ring from 0.000, 0.000 to 0.900, 0.300 um holds units of the bodies VDD and VSS}}

test structure-7.8 {one ring around both bodies is a break} -body {
    breaks $bodies one_ring bodies
} -result {{the guard ring from 0.000, 0.000 to 0.900, 0.700 um holds units of the bodies VDD and VSS}}

test structure-7.9 {a block without a body net fails} -body {
    structure::groups [dict create name case blocks [list [dict remove [lindex [dict get $bodies blocks] 1] body]]]
} -returnCodes error -result {structure: p: the description has no body net}

test structure-7.10 {a group without devices fails} -body {
    structure::groups [dict replace $groups groups [list {name a w 1 l 1 rows 1 devices {}}]]
} -returnCodes error -result {structure: case a: the group holds no device}

test structure-7.11 {a description with no blocks fails} -body {
    structure::groups {name case blocks {}}
} -returnCodes error -result {structure: case: the description holds no matched group}

# THE REFERENCE MIRROR
# Each group's devices take the rows and columns that its placement gives, and the rows of one group stand
# at one pitch, which three rows need for their centroids. The result lists, for each group, its name,
# its rows and the number of different pitches between them.
test structure-8.1 {the built reference mirror has its groups where the placements put them} -body {
    set folder [file join [temporaryDirectory] structure_mirror]
    file delete -force $folder
    exec magic -dnull -noconsole -rcfile $magicrc [file join $project layout build.tcl] reference_mirror \
        [file join $project sizing sizes.tcl] $folder < /dev/null 2>@1
    exec magic -dnull -noconsole -rcfile $magicrc [file join $project layout flatten.tcl] reference_mirror \
        [file join $folder gds reference_mirror.gds] $folder < /dev/null 2>@1
    set flat [file join $folder reference_mirror_flat]
    set units [structure::units [structure::read_mag $flat.mag] [structure::read_ext $flat.ext] {VSS VDD}]
    set all_rows [structure::rows $units]

    set mismatches {}
    set pitches {}
    foreach block [cascoded_mirror::blocks [cell::reference_mirror $project_sizes]] {
        foreach group [common_centroid::groups $block] placement [common_centroid::placements $block] {
            set signatures [dict create]
            dict for {device terminals} [dict get $group devices] {
                dict set signatures [structure::signature mos $terminals] $device
            }

            # The group's rows from the top; columns count from the dummy at the left end.
            set rows [lmap row $all_rows {
                if {![structure::shares [lmap unit $row {dict get $unit signature}] [dict keys $signatures]]} continue
                set row
            }]
            set found [dict create]
            set index 0
            foreach row $rows {
                set left [dict get [lindex $row 0] x]
                set across [expr {[dict get [lindex $row 1] x] - $left}]
                foreach unit [lrange $row 1 end-1] {
                    if {[dict exists $signatures [dict get $unit signature]]} {
                        dict lappend found [dict get $signatures [dict get $unit signature]] \
                            [list $index [expr {([dict get $unit x] - $left) / $across - 1}]]
                    }
                }
                incr index
            }
            dict for {device terminals} [dict get $group devices] {
                if {[lsort [dict get $found $device]] ne [lsort [placement::positions $placement $device]]} {
                    lappend mismatches $device
                }
            }
            set lines [lmap row $rows {structure::line $row y}]
            set steps [lmap upper [lrange $lines 0 end-1] lower [lrange $lines 1 end] {expr {$upper - $lower}}]
            lappend pitches [dict get $group name] [llength $rows] [llength [lsort -unique $steps]]
        }
    }
    list $mismatches $pitches
} -cleanup {
    file delete -force $folder
} -result {{} {bias 1 0 cascode 1 0 mirror 3 1 mirror 2 1 cascode 1 0 bias 1 0}}

# RESISTORS
# A poly resistor's record names its body node and its two ends, as Magic writes it for the kit's xhigh
# poly resistor. Resistors are no matched units, but lie inside a guard ring.
test structure-9.1 {a resistor record reads as a resistor with its body node and two ends} -body {
    lindex [structure::read_ext [file join $cases structure_resistor.ext]] end
} -result {kind res model sky130_fd_pr__res_xhigh_po_0p35 x 160 y 30 nets {r a_160_30# a R1 b R2}}

test structure-9.2 {a resistor inside the ring beside a pair passes and stands in no row} -body {
    set result [structure::check $pair [file join $cases structure_resistor.mag] [file join $cases structure_resistor.ext]]
    list [dict get $result breaks] [dict get $result units] [dict get $result dummies] [dict get $result rows] \
        [dict get $result rings] [dict get $result resistors]
} -result {{} 8 4 2 1 1}

test structure-9.3 {a resistor outside every ring is a break} -body {
    breaks $pair resistor_outside
} -result {{the device at (0.925, 0.275) um lies inside no guard ring}}

test structure-9.4 {a resistor record with one end fails} -body {
    breaks $pair resistor resistor_garbled
} -returnCodes error -match glob -result {*structure_resistor_garbled.ext:16: a resistor needs its body and two ends: *}

test structure-9.5 {a resistor record on no resistor body fails} -body {
    breaks $pair resistor resistor_outside
} -returnCodes error -result {structure: the resistor record at 180 30 lies on no resistor layer of the layout}

test structure-9.6 {a device record of a kind the check does not know still fails} -body {
    breaks $pair closed diode
} -returnCodes error -match glob -result {*structure_diode.ext:16: device kind 'dsubckt' is neither a transistor, a capacitor nor a resistor}

test structure-9.7 {the flat layout of a kit resistor holds its body on xpolyres} -body {
    set folder [file join [temporaryDirectory] structure_resistor]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder draw.tcl] [join [list {units default} \
        {set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 25 nx 2 snake 0 guard 0 full_metal 1]} \
        {load resistor} {box 0 0 0 0} {getcell $unit} "gds write [list [file join $folder resistor.gds]]" \
        {quit -noprompt}] \n]
    exec magic -dnull -noconsole -rcfile $magicrc [file join $folder draw.tcl] < /dev/null 2>@1
    exec magic -dnull -noconsole -rcfile $magicrc [file join $project layout flatten.tcl] resistor \
        [file join $folder resistor.gds] $folder < /dev/null 2>@1
    set flat [file join $folder resistor_flat]
    set units [structure::units [structure::read_mag $flat.mag] [structure::read_ext $flat.ext] VSS]
    lmap unit $units {
        lassign [dict get $unit region] x0 y0 x1 y1
        list [dict get $unit kind] [dict get $unit dummy] [structure::micron [expr {2 * ($x1 - $x0)}]] \
            [structure::micron [expr {2 * ($y1 - $y0)}]]
    }
} -cleanup {
    file delete -force $folder
} -result {{res 0 0.350 24.840} {res 0 0.350 24.840}}

# MATCHED DEVICES
# One row D A B B A C C D in a ring, as in the case structure_matched: MA and MB share a centre, and MC
# stands 0.3 um to the right of the centre of all three.
set three {name case body VSS devices {
    MA {units 2 d DA g GA s S} MB {units 2 d DB g GB s S} MC {units 2 d DC g GC s S}}}

test structure-10.1 {a device left out of matched stands far off the centre of the matched devices and passes} -body {
    set result [structure::check [dict replace $three matched {MA MB}] [file join $cases structure_matched.mag] \
        [file join $cases structure_matched.ext]]
    set worst [dict get $result worst]
    list [dict get $result breaks] [dict get $result units] [dict get $worst device] [dict get $worst offset]
} -result {{} 8 MA 0.0}

test structure-10.2 {without matched every device is held to the centre of all} -body {
    breaks $three matched
} -result {{centroid of MA is -0.1500 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um} {centroid of MB is -0.1500 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um} {centroid of MC is 0.3000 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um}}

test structure-10.3 {matched devices off the centre of the matched devices are breaks, and the free one is not named} -body {
    breaks [dict replace $three matched {MA MC}] matched
} -result {{centroid of MA is -0.2250 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um} {centroid of MC is 0.2250 um off the common centre in x and 0.0000 um in y, past one grid step of 0.005 um}}

test structure-10.4 {matched on a group inside groups inside blocks} -body {
    set group [dict create name a w 1 l 1 rows 1 devices [dict get $three devices]]
    set cell [dict create name case blocks [list [dict create name n body VSS groups [list \
        [dict replace $group matched {MA MB}]]]]]
    set loose [dict create name case blocks [list [dict create name n body VSS groups [list $group]]]]
    list [breaks $cell matched] [llength [breaks $loose matched]]
} -result {{} 3}

test structure-10.5 {matched {} holds no device to a centre} -body {
    set result [structure::check [dict replace $three matched {}] [file join $cases structure_matched.mag] \
        [file join $cases structure_matched.ext]]
    list [dict get $result breaks] [dict get $result worst] [dict get [lindex [structure::groups [dict replace $three matched {}]] 0] matched]
} -result {{} {} {}}

test structure-10.6 {units of devices left out of matched are still units of the group, not strangers} -body {
    breaks [dict replace $three matched {MA}] matched
} -result {}

test structure-10.7 {matched naming a device that is not in the group fails} -body {
    structure::groups [dict replace $three matched {MA MD}]
} -returnCodes error -result {structure: case: matched names MD, which is not a device of the group}

test structure-10.8 {matched naming one of two devices on the same nets fails, and naming both holds their one device} -body {
    set cell [dict create name triode body VSS devices {
        MR0 {units 2 d O g R s S} MR1 {units 2 d O g R s S} MF {units 2 d O g T s S}}]
    list [catch {structure::groups [dict replace $cell matched {MR0 MF}]} message] $message \
        [dict get [lindex [structure::groups [dict replace $cell matched {MR1 MR0}]] 0] matched]
} -result {1 {structure: triode: matched names MR0 but not MR1, which shares its nets as MR0+MR1, so their units can't be told apart} MR0+MR1}

test structure-10.9 {matched on a description of several groups, rather than on a group, fails} -body {
    structure::groups [dict replace $groups matched {MA}]
} -returnCodes error -result {structure: case: matched belongs to a group, not to a description of several groups}

# MIRROR PAIRS
# Two rows D A C C B D over D E C C F D in a ring, as in the case structure_mirror: B is the mirror image
# of A and F of E about the axis at x = 0.55 um, the mean of all eight units. Its variants move B across
# and a unit of C the other way, so that the axis stays: structure_mirror_step by one grid step off the
# mirror image of A, structure_mirror_past by two steps right and structure_mirror_near by two steps
# left. In structure_mirror_y, B and F trade rows. No device is held to the common centre.
set quad {name case body VSS matched {} mirror {MA MB ME MF} devices {
    MA {units 1 d DA g GA s S} MB {units 1 d DB g GB s S} MC {units 4 d DC g GC s S}
    ME {units 1 d DE g GE s S} MF {units 1 d DF g GF s S}}}

test structure-11.1 {two mirrored pairs pass, and the mirror test reads their offsets as none} -body {
    set result [structure::check $quad [file join $cases structure_mirror.mag] [file join $cases structure_mirror.ext]]
    set group [lindex [structure::groups $quad] 0]
    set units [structure::units [structure::read_mag [file join $cases structure_mirror.mag]] \
        [structure::read_ext [file join $cases structure_mirror.ext]] VSS]
    list [dict get $result breaks] [dict get $group mirror] [lmap pair [structure::mirrors $group $units] {
        list [dict get $pair a] [dict get $pair b] [structure::micron [dict get $pair axis]] [dict get $pair dx] \
            [dict get $pair dy]
    }]
} -result {{} {{MA MB} {ME MF}} {{MA MB 0.550 0.0 0.0} {ME MF 0.550 0.0 0.0}}}

test structure-11.2 {a pair one grid step off the mirror image in x passes} -body {
    set pair [lindex [structure::mirrors [lindex [structure::groups $quad] 0] \
        [structure::units [structure::read_mag [file join $cases structure_mirror_step.mag]] \
        [structure::read_ext [file join $cases structure_mirror_step.ext]] VSS]] 0]
    list [breaks $quad mirror_step] [dict get $pair dx] [dict get $pair past_x]
} -result {{} 0.005 0}

test structure-11.3 {a pair two grid steps off the mirror image in x is a break that names both devices} -body {
    breaks $quad mirror_past
} -result {{MB is 0.0100 um off the mirror image of MA about the axis at x = 0.550 um in x and 0.0000 um in y, past one grid step of 0.005 um}}

test structure-11.4 {a pair off in y is a break} -body {
    breaks $quad mirror_y
} -result {{MB is 0.0000 um off the mirror image of MA about the axis at x = 0.550 um in x and -0.2000 um in y, past one grid step of 0.005 um} {MF is 0.0000 um off the mirror image of ME about the axis at x = 0.550 um in x and 0.2000 um in y, past one grid step of 0.005 um}}

# B farther from the axis than A (mirror_past) and A farther than B (mirror_near), each pair named in
# both orders: the offset is the same from either side.
foreach {number case order expected} {
    5 mirror_past {MA MB} {MB is 0.0100 um off the mirror image of MA}
    6 mirror_past {MB MA} {MA is 0.0100 um off the mirror image of MB}
    7 mirror_near {MA MB} {MB is -0.0100 um off the mirror image of MA}
    8 mirror_near {MB MA} {MA is -0.0100 um off the mirror image of MB}
} {
    test structure-11.$number "$case with the pair named as $order is a break" -body {
        set found [breaks [dict replace $quad mirror $order] $case]
        list [llength $found] [string match "$expected about the axis at x = 0.550 um in x and 0.0000 um in y,*" \
            [lindex $found 0]]
    } -result {1 1}
}

test structure-11.9 {mirror on a group inside groups inside blocks} -body {
    set group [dict create name a w 1 l 1 rows 1 matched {} mirror {MA MB} devices [dict get $quad devices]]
    set cell [dict create name case blocks [list [dict create name n body VSS groups [list $group]]]]
    breaks $cell mirror_past
} -result {{MB is 0.0100 um off the mirror image of MA about the axis at x = 0.550 um in x and 0.0000 um in y, past one grid step of 0.005 um}}

test structure-11.10 {a device named in no pair is not held by the mirror test} -body {
    breaks [dict replace $quad mirror {ME MF}] mirror_past
} -result {}

test structure-11.11 {a pair naming a device that is not in the group fails} -body {
    breaks [dict replace $quad mirror {MA MB ME MX}] mirror
} -returnCodes error -result {structure: case: the mirror pair ME MX names MX, which is not a device of the group}

test structure-11.12 {a pair naming a device of another group fails} -body {
    set cell [dict create name case body VSS groups [list \
        {name a w 1 l 1 rows 1 mirror {MA MC} devices {MA {units 2 d DA g GA s S} MB {units 2 d DB g GB s S}}} \
        {name b w 2 l 1 rows 1 devices {MC {units 2 d DC g GC s S} MD {units 2 d DD g GD s S}}}]]
    structure::groups $cell
} -returnCodes error -result {structure: case a: the mirror pair MA MC names MC, which is not a device of the group}

test structure-11.13 {a mirror list of an odd count fails} -body {
    structure::groups [dict replace $quad mirror {MA MB ME}]
} -returnCodes error -result {structure: case: mirror lists 3 devices, which do not make pairs}

test structure-11.14 {a pair naming a device that shares its nets with another fails} -body {
    set cell [dict create name triode body VSS mirror {MF MR1} devices {
        MR0 {units 2 d O g R s S} MR1 {units 2 d O g R s S} MF {units 2 d O g T s S}}]
    structure::groups $cell
} -returnCodes error -result {structure: triode: the mirror pair MF MR1 names MR1, which shares its nets as MR0+MR1, so its units can't be told apart}

test structure-11.15 {a pair naming one device twice fails} -body {
    structure::groups [dict replace $quad mirror {MC MC}]
} -returnCodes error -result {structure: case: the mirror pair MC MC names one device twice}

test structure-11.16 {mirror on a description of several groups, rather than on a group, fails} -body {
    structure::groups [dict replace $groups mirror {MA MB}]
} -returnCodes error -result {structure: case: mirror belongs to a group, not to a description of several groups}

# CAPACITORS HELD TO NO CENTRE
# The capacitor units of a group that holds no matched device are not held to the ring of dummies, as
# the OTA's two bypass capacitors, one mirrored pair in a p-tap ring: structure_mim_pair holds that pair
# alone, and structure_mim_free holds it beside the ring of dummy capacitors of structure_mim_ring.
set bypass {name bypass body VSS matched {} mirror {CC CD} capacitors {
    CC {units 1 top TC bottom VSS} CD {units 1 top TD bottom VSS}}}

test structure-12.1 {a mirrored pair of capacitors with matched {} passes without a ring of dummies} -body {
    set result [structure::check $bypass [file join $cases structure_mim_pair.mag] [file join $cases structure_mim_pair.ext]]
    list [dict get $result breaks] [dict get $result units] [dict get $result dummies] [dict get $result rows] \
        [dict get $result rings]
} -result {{} 2 0 1 1}

test structure-12.2 {the same pair with its devices matched is held to the ring of dummies} -body {
    lsearch -all -inline -glob [breaks [dict remove $bypass matched] mim_pair] *dummy*
} -result {{the dummy ring's top row holds a capacitor unit at (0.175, 0.175) um} {the dummy ring's top row holds a capacitor unit at (0.325, 0.175) um} {the dummy ring's bottom row holds a capacitor unit at (0.175, 0.175) um} {the dummy ring's bottom row holds a capacitor unit at (0.325, 0.175) um} {the row at y = 0.175 um has no dummy at its left end} {the row at y = 0.175 um has no dummy at its right end}}

test structure-12.3 {capacitors with matched {} beside a ring of dummy capacitors leave the ring whole} -body {
    set cell [dict create name case blocks [list [dict merge $capacitors {name array}] $bypass]]
    set result [structure::check $cell [file join $cases structure_mim_free.mag] [file join $cases structure_mim_free.ext]]
    list [dict get $result breaks] [dict get $result units] [dict get $result dummies] [dict get $result rows]
} -result {{} 18 12 5}

test structure-12.4 {the same capacitors with their devices matched stand in the ring's rows} -body {
    set cell [dict create name case blocks [list [dict merge $capacitors {name array}] [dict remove $bypass matched]]]
    lsearch -all -inline -glob [breaks $cell mim_free] *dummy*
} -result {{the dummy ring's top row has no unit in the column at x = 0.925 um} {the dummy ring's top row has no unit in the column at x = 1.075 um} {the dummy ring's bottom row has no unit in the column at x = 0.925 um} {the dummy ring's bottom row has no unit in the column at x = 1.075 um} {the dummy ring's right side has no unit in the row at y = 0.625 um} {the dummy ring's right side has no unit in the row at y = 0.475 um} {the dummy ring's right side has no unit in the row at y = 0.175 um} {the row at y = 0.325 um has no dummy at its right end}}

test structure-12.5 {capacitors with matched {} still lie inside a guard ring} -body {
    breaks $bypass mim_pair_bare mim_pair
} -result {{the device at (0.175, 0.175) um lies inside no guard ring} {the device at (0.325, 0.175) um lies inside no guard ring}}

# THE PROGRAM
test structure-6.1 {the program fails on a cell whose flat files are missing, and prints its line and the summary} -body {
    set folder [file join [temporaryDirectory] structure_empty_folder]
    file mkdir $folder
    catch {exec tclsh [file join $project layout structure.tcl] [file join $project sizing sizes.tcl] \
        $folder cc_pair 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] \
        [regexp -line {^cc_pair +fail +structure: there is no file .*cc_pair_flat.mag$} $output] \
        [lindex [split $output \n] end-1]
} -cleanup {
    file delete -force $folder
} -result {1 1 {structure: 1 cells, 0 pass, 1 fail}}

test structure-6.2 {the program fails without a cell to check} -body {
    catch {exec tclsh [file join $project layout structure.tcl] [file join $project sizing sizes.tcl] build 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {usage: tclsh layout/structure.tcl SIZES FOLDER CELL...}}

file delete -force $triode_folder
