source [file join [file dirname [info script]] common_centroid.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval array_layout {
    namespace export draw
    # Spacing between unit devices, wider than diffusion spacing so that the straps clear.
    variable gap 0.40
    # Routing tracks on metal2, one a net in each channel part.
    variable track_width 0.26
    variable track_pitch 0.50
    variable channel_margin 0.20
    # Space between the drawn devices, straps and spines and the inner edge of the guard ring.
    variable ring_margin 0.40
}

# UNIT DEVICE
# Generates the unit with the kit's generator (no guard ring, gate contact on top only) and returns its
# name, its box and the metal1 boxes of source, drain and gate, all relative to the unit's origin.
proc array_layout::unit {cell} {
    set device [dict get $cell device]
    # The kit's generator draws wrongly under "units microns", so run it under Magic's default units.
    set saved [units]
    units default
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w [dict get $cell w] l [dict get $cell l] nf 1 guard 0 topc 1 botc 0 full_metal 1]
    units {*}$saved
    set edit [cellname list self]
    load $unit
    select top cell
    lassign [box values] x0 y0 x1 y1
    set half [expr {[dict get $cell l] / 2.0}]
    set gate [draw::box_of metal1 [expr {-$half + 0.01}] $y0 [expr {$half - 0.01}] $y1]

    # Under L 0.29 um the gate pad is wider than the gate, so the source and drain windows stop below it.
    set below [expr {[lindex $gate 1] - 0.01}]
    set geometry [dict create name $unit box [list $x0 $y0 $x1 $y1] \
        s [draw::box_of metal1 $x0 $y0 [expr {-$half}] $below] \
        d [draw::box_of metal1 $half $y0 $x1 $below] \
        g $gate]
    load $edit
    return $geometry
}

# DRAW THE ARRAY
# Draws the cell in a new Magic cell of its name: units in the common-centroid placement with a dummy at
# each row end, a channel of metal2 tracks above each row for gates and below it for sources and drains,
# a metal1 spine for each port and internal net beside the array that joins its tracks, and the guard ring
# around all. Several groups stack from the top, each centred on the widest, and share the channels at
# their seams, the spines and the ring. The body net (dummies, ring) has no spine; its tracks, and the
# shield tracks where the track order repeats it, run onto the ring at both ends. The description may set
# spine_pitch, the spacing of the spines, which is the track pitch by default, and mirrored, which flips
# the units of the right half of each row.
proc array_layout::draw {cell} {
    variable gap
    variable track_width
    variable track_pitch
    variable channel_margin
    variable ring_margin
    set placements [common_centroid::placements $cell]
    set groups [common_centroid::groups $cell]
    set body [dict get $cell body]
    set ports [dict get $cell ports]
    set internal [expr {[dict exists $cell internal] ? [dict get $cell internal] : {}}]
    set nets [concat $ports $internal]
    set spine_pitch [expr {[dict exists $cell spine_pitch] ? [dict get $cell spine_pitch] : $track_pitch}]
    set mirrored [expr {[dict exists $cell mirrored] && [dict get $cell mirrored]}]
    if {![string is double -strict $spine_pitch] || $spine_pitch < $track_pitch} {
        error "array: [dict get $cell name]: spine_pitch is '$spine_pitch', not a number of at least\
            $track_pitch um"
    }

    load [dict get $cell name]

    # UNITS OF EACH GROUP
    # rows holds every row of every group from the top; row_group gives each row's group.
    set units {}
    set pitches {}
    set widths {}
    set rows {}
    set row_group {}
    foreach group $groups placement $placements {
        set unit [unit [dict create device [dict get $cell device] w [dict get $group w] \
            l [dict get $group l]]]
        lassign [dict get $unit box] ux0 uy0 ux1 uy1
        set pitch [expr {$ux1 - $ux0 + $gap}]
        set group_rows [common_centroid::rows $placement]
        lappend units $unit
        lappend pitches $pitch
        lappend widths [expr {([llength [lindex $group_rows 0]] - 1) * $pitch + ($ux1 - $ux0)}]
        foreach slots $group_rows {
            lappend rows $slots
            lappend row_group [expr {[llength $units] - 1}]
        }
    }
    set array_left 0.0
    set array_right [tcl::mathfunc::max {*}$widths]
    set offsets [lmap width $widths {draw::grid [expr {($array_right - $width) / 2.0}]}]

    # NETS OF EACH ROW
    # gate_nets and sd_nets list, per row, the nets its straps reach above and below, in track order.
    # The description's orders, where it gives them, serve the rows in turn, so that two nets that trade
    # places from one row to the next see the same neighbours.
    set orders [expr {[dict exists $cell orders] ? [dict get $cell orders]
        : [list [expr {[dict exists $cell order] ? [dict get $cell order] : $nets}]]}]
    set gate_nets {}
    set sd_nets {}
    foreach slots $rows index $row_group row [lsearch -all $rows *] {
        set order [lindex $orders [expr {$row % [llength $orders]}]]
        set devices [dict get [lindex $groups $index] devices]
        set gates {}
        set sources {}
        foreach device $slots {
            if {$device eq ""} {
                lappend gates $body
                lappend sources $body
            } else {
                set terminals [dict get $devices $device]
                lappend gates [dict get $terminals g]
                lappend sources [dict get $terminals s] [dict get $terminals d]
            }
        }
        lappend gate_nets [ordered $order $gates]
        lappend sd_nets [ordered $order $sources]
    }

    # VERTICAL PLAN
    # From the top: channel 0 holds the gate tracks of row 0; channel k holds the source and drain tracks
    # of row k-1 and then the gate tracks of row k; the last channel holds the source and drain tracks.
    # The rows of one group stand at one pitch, so that their centroids hold over three rows or more:
    # each channel between two rows of a group is as high as the fullest of them.
    set row_count [llength $rows]
    set fullest [dict create]
    for {set channel 1} {$channel < $row_count} {incr channel} {
        set index [lindex $row_group $channel]
        if {[lindex $row_group $channel-1] == $index} {
            set count [expr {[llength [lindex $sd_nets $channel-1]] + [llength [lindex $gate_nets $channel]]}]
            if {![dict exists $fullest $index] || $count > [dict get $fullest $index]} {
                dict set fullest $index $count
            }
        }
    }
    set y 0.0
    set tracks {}
    set row_centres {}
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set channel_top $y
        set y [expr {$y - $channel_margin}]
        set parts {}
        if {$channel > 0} {
            lappend parts sd [expr {$channel - 1}] [lindex $sd_nets [expr {$channel - 1}]]
        }
        if {$channel < $row_count} {
            lappend parts gate $channel [lindex $gate_nets $channel]
        }
        foreach {kind row nets_here} $parts {
            set shield 0
            foreach net $nets_here {
                set centre [expr {$y - $track_pitch / 2.0}]
                if {[dict exists $tracks $kind,$row,$net]} {
                    dict set tracks $kind,$row,$net,[incr shield] $centre
                } else {
                    dict set tracks $kind,$row,$net $centre
                }
                set y [expr {$y - $track_pitch}]
            }
        }
        set y [expr {$y - $channel_margin}]
        set index [lindex $row_group $channel]
        if {$channel > 0 && $channel < $row_count && [lindex $row_group $channel-1] == $index} {
            set y [expr {$channel_top - 2 * $channel_margin - [dict get $fullest $index] * $track_pitch}]
        }
        if {$channel < $row_count} {
            lassign [dict get [lindex $units $index] box] ux0 uy0 ux1 uy1
            lappend row_centres [expr {$y - $uy1}]
            set y [expr {$y - ($uy1 - $uy0)}]
        }
    }
    set bottom $y

    # UNITS AND STRAPS
    # Every unit is placed in the same orientation; straps are metal1 from each terminal to its track.
    # Where the description sets mirrored, the units right of each row's middle stand flipped, so that
    # their source and drain straps are the mirror images of those at the left.
    set spans {}
    # Straps and tracks reach this far past the centre of their via.
    set via_reach [expr {$draw::via / 2.0 + $draw::via_extension}]
    set half_strap [expr {$draw::via / 2.0}]
    set row 0
    foreach slots $rows index $row_group {
        set unit [lindex $units $index]
        set devices [dict get [lindex $groups $index] devices]
        set pitch [lindex $pitches $index]
        set offset [lindex $offsets $index]
        lassign [dict get $unit box] ux0 uy0 ux1 uy1
        set yc [lindex $row_centres $row]
        set column 0
        foreach device $slots {
            set flipped [expr {$mirrored && 2 * $column > [llength $slots] - 1}]
            if {$flipped} {
                set xc [expr {$offset + $column * $pitch + $ux1}]
                getcell [dict get $unit name] h child 0 0 parent [draw::grid $xc] [draw::grid $yc]
            } else {
                set xc [expr {$offset + $column * $pitch - $ux0}]
                getcell [dict get $unit name] child 0 0 parent [draw::grid $xc] [draw::grid $yc]
            }
            identify [expr {$device eq "" ? "DUMMY" : $device}]_r${row}_c$column
            if {$device eq ""} {
                set terminals [dict create d $body g $body s $body]
            } else {
                set terminals [dict get $devices $device]
            }
            foreach terminal {s d g} {
                lassign [dict get $unit $terminal] tx0 ty0 tx1 ty1
                set net [dict get $terminals $terminal]
                set x [expr {$flipped ? $xc - ($tx0 + $tx1) / 2.0 : $xc + ($tx0 + $tx1) / 2.0}]
                if {$terminal eq "g"} {
                    set track [dict get $tracks gate,$row,$net]
                    draw::rect metal1 [expr {$x - $half_strap}] [expr {$yc + $ty0}] \
                        [expr {$x + $half_strap}] [expr {$track + $via_reach}]
                } else {
                    set track [dict get $tracks sd,$row,$net]
                    draw::rect metal1 [expr {$x - $half_strap}] [expr {$track - $via_reach}] \
                        [expr {$x + $half_strap}] [expr {$yc + $ty1}]
                }
                draw::via1 $x $track
                set key [expr {$terminal eq "g" ? "gate" : "sd"}],$row,$net
                dict lappend spans $key $x
            }
            incr column
        }
        incr row
    }

    # SPINES
    # One metal1 spine a port or internal net, nearest the array first, joining every track of its net.
    # Spines stand at the left, or at the right for the nets the description lists under "right", so
    # that the two halves of a differential circuit can be wired as mirror images.
    set right_nets [expr {[dict exists $cell right] ? [dict get $cell right] : {}}]
    set spine_x {}
    set count [dict create left 0 right 0]
    foreach net $nets {
        if {$net eq $body} {
            continue
        }
        set side [expr {$net in $right_nets ? "right" : "left"}]
        set offset [expr {$ring_margin + $track_width / 2.0 + [dict get $count $side] * $spine_pitch}]
        dict set spine_x $net [expr {$side eq "left" ? $array_left - $offset : $array_right + $offset}]
        dict incr count $side
    }
    set inner_left [expr {$array_left - $ring_margin - [dict get $count left] * $spine_pitch}]
    set inner_right [expr {$array_right + $ring_margin + [dict get $count right] * $spine_pitch}]
    if {[dict get $count left] > 0} {
        set inner_left [expr {$inner_left - $ring_margin}]
    }
    if {[dict get $count right] > 0} {
        set inner_right [expr {$inner_right + $ring_margin}]
    }
    set inner_top [expr {$ring_margin / 2.0}]
    set inner_bottom [expr {$bottom - $ring_margin / 2.0}]

    # GUARD RING
    set kind [expr {[string match pfet* [dict get $cell device]] ? "ntap" : "ptap"}]
    set strips [guard_ring::draw $kind $inner_left $inner_bottom $inner_right $inner_top]
    set left_ring [expr {([lindex [dict get $strips left] 0] + [lindex [dict get $strips left] 2]) / 2.0}]
    set right_ring [expr {([lindex [dict get $strips right] 0] + [lindex [dict get $strips right] 2]) / 2.0}]

    # TRACKS
    set half_track [expr {$track_width / 2.0}]
    dict for {key centre} $tracks {
        set net [lindex [split $key ,] 2]
        if {$net eq $body} {
            set left $left_ring
            set right $right_ring
            draw::via1 $left_ring $centre
            draw::via1 $right_ring $centre
        } elseif {[dict get $spine_x $net] < $array_left} {
            set xs [lsort -real [dict get $spans $key]]
            set left [dict get $spine_x $net]
            set right [lindex $xs end]
            draw::via1 $left $centre
        } else {
            set xs [lsort -real [dict get $spans $key]]
            set left [lindex $xs 0]
            set right [dict get $spine_x $net]
            draw::via1 $right $centre
        }
        draw::rect metal2 [expr {$left - $via_reach}] [expr {$centre - $half_track}] \
            [expr {$right + $via_reach}] [expr {$centre + $half_track}]
    }

    # Internal nets are labelled so that the flat layout names them, but they are no ports.
    dict for {net x} $spine_x {
        set centres [draw::centres $tracks 2 $net]
        set y0 [expr {[lindex $centres 0] - $via_reach}]
        set y1 [expr {[lindex $centres end] + $via_reach}]
        draw::rect metal1 [expr {$x - $half_strap}] $y0 [expr {$x + $half_strap}] $y1
        if {$net in $ports} {
            draw::label $net metal1 [expr {$x - $half_strap}] $y0 [expr {$x + $half_strap}] $y1
        } else {
            box values [draw::grid [expr {$x - $half_strap}]] [draw::grid $y0] \
                [draw::grid [expr {$x + $half_strap}]] [draw::grid $y1]
            magic::label $net c metal1
        }
    }
    draw::label $body metal1 {*}[dict get $strips left]
    return [dict create units $units strips $strips tracks $tracks spines $spine_x \
        array [list $array_left $array_right]]
}

# NETS IN TRACK ORDER
# A net that the order lists twice, as the body net may be, gets a second track as a shield.
proc array_layout::ordered {order nets} {
    set result {}
    foreach port $order {
        if {$port in $nets} {
            lappend result $port
        }
    }
    return $result
}
