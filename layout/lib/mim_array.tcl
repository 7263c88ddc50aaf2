source [file join [file dirname [info script]] placement.tcl]
source [file join [file dirname [info script]] description.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval mim_array {
    namespace export check rows netlist draw
    variable device cap_mim_m3_1
    # The kit generator's limits on the side of one MiM capacitor.
    variable side_min 2.0
    variable side_max 30.0
    # Bottom plates of neighbouring units are 1.2 um apart, so that each MiM keeps 1.34 um from the
    # other unit's metal3 (capm.11).
    variable gap 1.20
    # Metal3 tracks and metal4 straps and spines, 0.40 um wide on a 0.80 um pitch.
    variable width 0.40
    variable pitch 0.80
    # The first track edge lies 1.2 um from the bottom plates, 1.4 um from the MiM (capm.11).
    variable channel_margin 1.00
    variable spine_margin 1.00
    variable ring_margin 0.40
    # A via2 beside the ring carries each body track down to metal2, and a via1 to the ring's metal1.
    variable ring_step 0.60
    # The top plate's contact and metal4 cover a stripe of this percentage of the MiM's width. Magic
    # counts metal4 over metal3 as wiring capacitance even where the MiM's top plate shields it, which
    # at full cover adds 4.7 % to an 8.5 um unit of the extracted netlist and at 10 % adds 1.2 %.
    variable cover 10
}

# CHECK A CELL DESCRIPTION
# A cell is a dict: name, device (cap_mim_m3_1), w and l of one unit in um, rows, body (the net of the
# guard ring, of both plates of every dummy unit and of the shields), ports (in order), and capacitors,
# an ordered dict of capacitor name to a dict of units, top and bottom. Optional keys: order gives every
# plate net once in the order of the tracks in a channel, top first, and spines gives the left and right
# spines, nearest the array first, with every plate net once on one side. Both may repeat the body net
# to add shields. By default the tracks follow the ports and every spine stands at the left.
# Returns the placement of the units.
proc mim_array::check {cell} {
    variable device
    variable side_min
    variable side_max
    description::check $cell {name device w l rows body ports capacitors} "mim array"
    set name [dict get $cell name]
    if {[dict get $cell device] ne $device} {
        error "mim array: $name: device [dict get $cell device] is not $device"
    }
    foreach key {w l} {
        set value [dict get $cell $key]
        if {![string is double -strict $value] || $value < $side_min || $value > $side_max} {
            error "mim array: $name: $key is '$value', not a side from $side_min to $side_max um"
        }
    }
    set ports [dict get $cell ports]
    set body [dict get $cell body]
    set used [list $body]
    set counts {}
    dict for {capacitor plates} [dict get $cell capacitors] {
        foreach key {units top bottom} {
            if {![dict exists $plates $key]} {
                error "mim array: $name: capacitor $capacitor has no $key"
            }
        }
        foreach key {top bottom} {
            set net [dict get $plates $key]
            if {$net ni $ports || $net eq $body} {
                error "mim array: $name: net $net of capacitor $capacitor is not a port apart from the body"
            }
            lappend used $net
        }
        if {[dict get $plates top] eq [dict get $plates bottom]} {
            error "mim array: $name: capacitor $capacitor has both plates on [dict get $plates top]"
        }
        lappend counts $capacitor [dict get $plates units]
    }
    foreach port $ports {
        if {$port ni $used} {
            error "mim array: $name: port $port reaches no capacitor"
        }
    }
    set plates [lsearch -all -inline -exact -not $ports $body]
    set order [order $cell]
    if {[lsort [lsearch -all -inline -exact -not $order $body]] ne [lsort $plates]} {
        error "mim array: $name: the track order $order does not list each plate net once"
    }
    set spines [spines $cell]
    foreach side {left right} {
        if {![dict exists $spines $side]} {
            error "mim array: $name: the spines have no $side side"
        }
    }
    set listed [lsearch -all -inline -exact -not [concat [dict get $spines left] [dict get $spines right]] $body]
    if {[dict size $spines] != 2 || [lsort $listed] ne [lsort $plates]} {
        error "mim array: $name: the spines $spines do not list each plate net once"
    }
    return [placement::common_centroid $counts [dict get $cell rows]]
}

# TRACK ORDER AND SPINES
proc mim_array::order {cell} {
    if {[dict exists $cell order]} {
        return [dict get $cell order]
    }
    return [lsearch -all -inline -exact -not [dict get $cell ports] [dict get $cell body]]
}

proc mim_array::spines {cell} {
    if {[dict exists $cell spines]} {
        return [dict get $cell spines]
    }
    return [dict create left [order $cell] right {}]
}

# ROWS AS DRAWN
# The placement inside a closed ring of dummy units: a row of dummies above and below, and a dummy at
# both ends of every row. A dummy or spare slot is "".
proc mim_array::rows {placement} {
    set ring [lrepeat [expr {[dict get $placement columns] + 2}] ""]
    set rows [list $ring]
    foreach slots [dict get $placement slots] {
        lappend rows [list "" {*}$slots ""]
    }
    lappend rows $ring
    return $rows
}

# PLATES OF ONE SLOT
proc mim_array::plates {cell slot} {
    if {$slot eq ""} {
        set body [dict get $cell body]
        return [dict create top $body bottom $body]
    }
    return [dict get $cell capacitors $slot]
}

# SCHEMATIC NETLIST
# Writes the cell's own SPICE netlist from its description, never from the layout: one kit MiM instance
# for each unit and each dummy, in the order drawn, top plate first, with no multiplier.
proc mim_array::netlist {cell path} {
    set placement [check $cell]
    set model sky130_fd_pr__[dict get $cell device]
    set size "w=[dict get $cell w] l=[dict get $cell l]"

    set lines [list "* [dict get $cell name]: unit-MiM array written by layout/lib/mim_array.tcl" \
        ".subckt [dict get $cell name] [join [dict get $cell ports]]"]
    set count {}
    set dummies 0
    foreach slots [rows $placement] {
        foreach slot $slots {
            set plates [plates $cell $slot]
            if {$slot eq ""} {
                set instance XDUMMY$dummies
                incr dummies
            } else {
                set instance X${slot}_[expr {[dict exists $count $slot] ? [dict get $count $slot] : 0}]
                dict incr count $slot
            }
            lappend lines "$instance [dict get $plates top] [dict get $plates bottom] $model $size"
        }
    }
    lappend lines ".ends"

    return [description::write_netlist $path $lines]
}

# UNIT CAPACITOR
# Generates the unit with the kit's generator and returns its name, its box, the MiM box, the metal4 of
# the top plate and the metal4 of the bottom-plate contact at the right, all relative to its origin.
proc mim_array::unit {cell} {
    variable cover
    # The kit's generator draws wrongly under "units microns", so run it under Magic's default units.
    set saved [units]
    units default
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $cell device] \
        w [dict get $cell w] l [dict get $cell l] nx 1 ny 1 ccov $cover]
    units {*}$saved
    set edit [cellname list self]
    load $unit
    select top cell
    lassign [box values] x0 y0 x1 y1
    set capacitor [draw::box_of mimcap $x0 $y0 $x1 $y1]
    lassign $capacitor cx0 cy0 cx1 cy1
    set geometry [dict create name $unit box [list $x0 $y0 $x1 $y1] capacitor $capacitor \
        top [draw::box_of metal4 $cx0 $cy0 $cx1 $cy1] \
        bottom [draw::box_of metal4 $cx1 $y0 $x1 $y1]]
    load $edit
    return $geometry
}

# NETS OF ONE GROUP IN TRACK ORDER
# The nets of the order that the group holds, with a body track wherever the order repeats the body net
# between two of them.
proc mim_array::ordered {order body nets} {
    set result {}
    set shield 0
    foreach net $order {
        if {$net eq $body} {
            set shield [llength $result]
        } elseif {$net in $nets && $net ni $result} {
            if {$shield} {
                lappend result $body
                set shield 0
            }
            lappend result $net
        }
    }
    return $result
}

# DRAW THE ARRAY
# Draws the cell in a new Magic cell of its name: units in the placement inside their ring of dummies, a
# channel of metal3 tracks between rows, metal4 straps from each top plate up and from each bottom-plate
# contact down to their tracks, metal4 spines beside the array that join the tracks of each net, and the
# guard ring around all. A channel holds the bottom-plate tracks of the row above, then a body track,
# then the top-plate tracks of the row below, so that the body track shields the plates of each
# capacitor from each other. Body tracks also run at both edges of every channel, so that no top-plate
# track lies beside the bottom plates of a row, and run onto the ring at both ends. Where a channel
# holds no plate track, as above and below the ring of dummies, one body track serves.
proc mim_array::draw {cell} {
    variable gap
    variable width
    variable pitch
    variable channel_margin
    variable spine_margin
    variable ring_margin
    variable ring_step
    set placement [check $cell]
    set rows [rows $placement]
    set body [dict get $cell body]

    load [dict get $cell name]
    set unit [unit $cell]
    lassign [dict get $unit box] ux0 uy0 ux1 uy1
    set column_pitch [expr {$ux1 - $ux0 + $gap}]

    # TRACKS OF EACH CHANNEL
    # Channel k lies above drawn row k; the last channel lies below the last row.
    set order [order $cell]
    set row_count [llength $rows]
    set channels {}
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set bottoms {}
        set tops {}
        if {$channel > 0} {
            foreach slot [lindex $rows [expr {$channel - 1}]] {
                lappend bottoms [dict get [plates $cell $slot] bottom]
            }
        }
        if {$channel < $row_count} {
            foreach slot [lindex $rows $channel] {
                lappend tops [dict get [plates $cell $slot] top]
            }
        }
        set nets {}
        foreach net [concat [list $body] [ordered $order $body $bottoms] [list $body] [ordered $order $body $tops] [list $body]] {
            if {$net ne $body || [lindex $nets end] ne $body} {
                lappend nets $net
            }
        }
        lappend channels $nets
    }

    # VERTICAL PLAN
    # Tracks are keyed by channel, net and index; highest and lowest name the first and last track of a
    # net in a channel, which the straps from the row above and from the row below reach.
    set y 0.0
    set tracks {}
    set highest {}
    set lowest {}
    set row_centres {}
    set channel 0
    foreach nets $channels {
        set y [expr {$y - $channel_margin}]
        set index 0
        foreach net $nets {
            set key $channel,$net,[incr index]
            dict set tracks $key [expr {$y - $pitch / 2.0}]
            if {![dict exists $highest $channel,$net]} {
                dict set highest $channel,$net $key
            }
            dict set lowest $channel,$net $key
            set y [expr {$y - $pitch}]
        }
        set y [expr {$y - $channel_margin}]
        if {$channel < $row_count} {
            lappend row_centres [expr {$y - $uy1}]
            set y [expr {$y - ($uy1 - $uy0)}]
        }
        incr channel
    }
    set bottom $y

    # UNITS AND STRAPS
    # Every unit stands in the same orientation. The top-plate strap rises from the middle of the top
    # plate, and the bottom-plate strap falls from the generator's contact at the unit's right.
    set half [expr {$width / 2.0}]
    lassign [dict get $unit top] tx0 ty0 tx1 ty1
    lassign [dict get $unit bottom] bx0 by0 bx1 by1
    set spans {}
    set row 0
    foreach slots $rows {
        set yc [lindex $row_centres $row]
        set column 0
        foreach slot $slots {
            set xc [expr {$column * $column_pitch - $ux0}]
            getcell [dict get $unit name] child 0 0 parent [draw::grid $xc] [draw::grid $yc]
            identify [expr {$slot eq "" ? "DUMMY" : $slot}]_r${row}_c$column
            set plates [plates $cell $slot]

            set x [expr {$xc + ($tx0 + $tx1) / 2.0}]
            set key [dict get $lowest $row,[dict get $plates top]]
            set track [dict get $tracks $key]
            draw::rect metal4 [expr {$x - $half}] [expr {$yc + $ty1 - $half}] [expr {$x + $half}] [expr {$track + $half}]
            draw::contact via3 $x $track
            dict lappend spans $key $x

            set x [expr {$xc + ($bx0 + $bx1) / 2.0}]
            set key [dict get $highest [expr {$row + 1}],[dict get $plates bottom]]
            set track [dict get $tracks $key]
            draw::rect metal4 [expr {$x - $half}] [expr {$track - $half}] [expr {$x + $half}] [expr {$yc + $by0 + $half}]
            draw::contact via3 $x $track
            dict lappend spans $key $x
            incr column
        }
        incr row
    }
    set array_left 0.0
    set array_right [expr {([llength [lindex $rows 0]] - 1) * $column_pitch + ($ux1 - $ux0)}]

    # SPINES
    # One metal4 spine an entry of the spine lists, nearest the array first. A body spine is a shield
    # and joins every body track that it crosses.
    set spines [spines $cell]
    set spine_x {}
    foreach side {left right} {
        set offset [expr {$spine_margin + $half}]
        foreach net [dict get $spines $side] {
            dict lappend spine_x $net [expr {$side eq "left" ? $array_left - $offset : $array_right + $offset}]
            set offset [expr {$offset + $pitch}]
        }
    }
    set inner_left [expr {$array_left - $spine_margin - [llength [dict get $spines left]] * $pitch - $ring_margin}]
    set inner_right [expr {$array_right + $spine_margin + [llength [dict get $spines right]] * $pitch + $ring_margin}]

    # GUARD RING
    set strips [guard_ring::draw ptap $inner_left $bottom $inner_right 0.0]
    set left_ring [expr {([lindex [dict get $strips left] 0] + [lindex [dict get $strips left] 2]) / 2.0}]
    set right_ring [expr {([lindex [dict get $strips right] 0] + [lindex [dict get $strips right] 2]) / 2.0}]

    # TRACKS
    dict for {key centre} $tracks {
        set net [lindex [split $key ,] 1]
        if {$net eq $body} {
            foreach {ring step} [list $left_ring $ring_step $right_ring -$ring_step] {
                draw::contact via1 $ring $centre
                draw::contact via2 [expr {$ring + $step}] $centre
                draw::rect metal2 [expr {min($ring, $ring + $step) - $half}] [expr {$centre - $half}] \
                    [expr {max($ring, $ring + $step) + $half}] [expr {$centre + $half}]
            }
            set left [expr {$left_ring + $ring_step}]
            set right [expr {$right_ring - $ring_step}]
            if {[dict exists $spine_x $body]} {
                foreach x [dict get $spine_x $body] {
                    draw::contact via3 $x $centre
                }
            }
        } else {
            set x [lindex [dict get $spine_x $net] 0]
            set xs [lsort -real [dict get $spans $key]]
            set left [expr {min($x, [lindex $xs 0])}]
            set right [expr {max($x, [lindex $xs end])}]
            draw::contact via3 $x $centre
        }
        draw::rect metal3 [expr {$left - $half}] [expr {$centre - $half}] [expr {$right + $half}] [expr {$centre + $half}]
    }
    dict for {net xs} $spine_x {
        set centres [draw::centres $tracks 1 $net]
        set y0 [expr {[lindex $centres 0] - $half}]
        set y1 [expr {[lindex $centres end] + $half}]
        foreach x $xs {
            draw::rect metal4 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
            if {$net ne $body} {
                draw::label $net metal4 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
            }
        }
    }
    draw::label $body metal1 {*}[dict get $strips left]
    return [dict create unit $unit strips $strips tracks $tracks spines $spine_x rows $rows]
}
