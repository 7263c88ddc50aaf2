source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project layout lib structure.tcl]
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
} -result {{centroid of MA is 1.033 pitches off the common centre in x and 0.500 in y} {centroid of MB is -1.033 pitches off the common centre in x and -0.500 in y}}

test structure-2.2 {centroids 82.5/80 pitch off the centre in y are breaks} -body {
    breaks $pair centroid_y
} -result {{centroid of MA is 0.000 pitches off the common centre in x and 1.031 in y} {centroid of MB is 0.000 pitches off the common centre in x and -1.031 in y}}

test structure-2.3 {centroids exactly one pitch off the centre pass} -body {
    set result [structure::check $pair [file join $cases structure_centroid_limit.mag] \
        [file join $cases structure_centroid_limit.ext]]
    list [dict get $result breaks] [dict get [dict get $result worst] dx]
} -result {{} 1.0}

# MA is 0.5 pitch off the centre, MB 0.75 and MC 0.5, on one row.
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
        list [dict get $result breaks] [dict get $worst device] [dict get $worst dx] [dict get $worst dy]
    } -result {{} MB -0.75 0.0}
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

test structure-3.4 {a capacitor unit in the dummy ring's top row is a break} -body {
    breaks $capacitors mim_ring mim_top
} -result {{the dummy ring's top row holds a capacitor unit at (0.325, 0.625) um}}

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
# The check's units and centroids of the built triode array against the placement that the description
# gives: the layout's rows run from the top and its columns from the left dummy.
test structure-5.1 {the check finds the triode array's units and centroids where the placement puts them} -body {
    set folder [file join [temporaryDirectory] structure_triode]
    file delete -force $folder
    exec magic -dnull -noconsole -rcfile $magicrc [file join $project layout build.tcl] triode_array \
        [file join $project sizing sizes.tcl] $folder < /dev/null 2>@1
    exec magic -dnull -noconsole -rcfile $magicrc [file join $project layout flatten.tcl] triode_array \
        [file join $folder gds triode_array.gds] $folder < /dev/null 2>@1
    set cell [cell::triode_array $project_sizes]
    set placement [common_centroid::check $cell]
    set layout [structure::read_mag [file join $folder triode_array_flat.mag]]
    set units [structure::units $layout [structure::read_ext [file join $folder triode_array_flat.ext]] VSS]
    set group [lindex [structure::groups $cell] 0]
    lassign [structure::pitch $units] across down
    set rows [structure::rows $units]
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

    # Centroids in pitches from the centre of the grid, from the check and from the placement.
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
        set expected_dx [expr {$sum_column / [llength $names] - ($columns - 1) / 2.0}]
        set expected_dy [expr {-($sum_row / [llength $names] - ($grid_rows - 1) / 2.0)}]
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
} -cleanup {
    file delete -force $folder
} -result {{} {M101 MFP MFN M1 M2 MRP0+MRP1 MRN0+MRN1} 4.800 4.8 5.78}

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
