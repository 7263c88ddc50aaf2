source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]
source [file join [file dirname [info script]] mim_array.tcl]

namespace eval averager {
    namespace export check draw instances describe
    variable resistor res_xhigh_po_0p35
    variable capacitor cap_mim_m3_1
    # The kit generator draws this resistor at one width only, and no segment under its least length.
    variable width 0.35
    variable segment_min 0.50
    # Snake segments stand 0.83 um apart: the width and 0.48 um between them.
    variable pitch 0.83
    # Magic extracts a snake of n segments of length s as one device of length n s + ends + (n - 1) bend,
    # as measured on its extraction of snakes of 2 to 40 segments.
    variable ends 1.20
    variable bend 0.13
    # The generator's end contacts make a snake's box 2.68 um taller than its segments.
    variable snake_ends 2.68
    # Space between the two snakes at the axis.
    variable axis_gap 1.20
    # Space between the drawn devices and the inner edge of the guard ring, over 0.48 um from the
    # resistors to the tap (poly.9).
    variable ring_margin 0.60
    # Wires on metal2 and metal4, and the metal3 pad of the via stack on the axis (met3.6).
    variable wire 0.40
    variable pad 0.50
    # The middle wire runs this far below the snakes, and the capacitors this far below it.
    variable track_drop 0.80
    variable capacitor_margin 0.40
    # Space between an outer terminal's via1 and its capacitor.
    variable capacitor_gap 0.60
    # A MiM keeps this far from unrelated metal3 (capm.11).
    variable mim_clearance 1.34
    # The body exits stand this far below the outer nets' exits.
    variable exit_pitch 1.20
}

# CHECK A SPEC
# A spec is a dict: name (the Magic cell), w and l (the width and total length of each resistor), side
# (the side of each MiM) and nets, a dict of left, right, middle and body. The left resistor and
# capacitor join the left net to the middle one, their mirror images the right net to the middle one,
# and the guard ring is on the body net. widest, where given, bounds the block's width inside its ring.
proc averager::check {spec} {
    variable width
    variable resistor
    foreach key {name w l side nets} {
        if {![dict exists $spec $key]} {
            error "averager: the spec has no $key"
        }
    }
    set name [dict get $spec name]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "averager: the cell name '$name' is not a name"
    }
    set w [dict get $spec w]
    if {![string is double -strict $w] || abs($w - $width) > 1e-9} {
        error "averager: $name: w is '$w', not $width um, the width of sky130_fd_pr__$resistor"
    }
    set l [dict get $spec l]
    if {![string is double -strict $l] || $l <= 0} {
        error "averager: $name: l is '$l', not a positive length in um"
    }
    set side [dict get $spec side]
    if {![string is double -strict $side] || $side < $mim_array::side_min || $side > $mim_array::side_max} {
        error "averager: $name: side is '$side', not a side from $mim_array::side_min to $mim_array::side_max um"
    }
    if {[dict exists $spec widest]} {
        set widest [dict get $spec widest]
        if {![string is double -strict $widest] || $widest <= 0} {
            error "averager: $name: widest is '$widest', not a positive width in um"
        }
    }
    set nets [dict get $spec nets]
    if {[catch {dict size $nets}]} {
        error "averager: $name: nets '$nets' is not a dict"
    }
    foreach key {left right middle body} {
        if {![dict exists $nets $key]} {
            error "averager: $name: the nets have no $key"
        }
        if {![regexp {^[A-Za-z0-9_]+$} [dict get $nets $key]]} {
            error "averager: $name: the $key net '[dict get $nets $key]' is not a name"
        }
    }
    set names [lmap key {left right middle body} {dict get $nets $key}]
    if {[llength [lsort -unique $names]] != 4} {
        error "averager: $name: the nets $names repeat a name"
    }
    return $spec
}

# SNAKE OF ONE RESISTOR
# The even number of segments, so that both terminals stand at the bottom, and the segment length, on a
# 10 nm grid, at which Magic extracts the total length l. The kit generator centres each segment on its
# origin; a length of an odd number of 5 nm steps puts the segment ends off the grid, and Magic then
# extracts the snake about 1.8 um long. Of the counts that reach l within 0.1 %, the one is chosen whose
# block inside the ring comes closest to square, given the height that the block takes below the snakes,
# among those no wider inside the ring than widest where it is given.
# Returns a dict of segments, length and extracted (the length Magic will extract).
proc averager::snake {l below {widest ""}} {
    variable width
    variable segment_min
    variable pitch
    variable ends
    variable bend
    variable snake_ends
    variable axis_gap
    variable ring_margin
    set best {}
    for {set segments 2} {1} {incr segments 2} {
        set length [format %.2f [expr {($l - $ends - ($segments - 1) * $bend) / $segments}]]
        if {$length < $segment_min} {
            break
        }
        set extracted [expr {$segments * $length + $ends + ($segments - 1) * $bend}]
        if {abs($extracted - $l) > 0.001 * $l} {
            continue
        }
        set block_width [expr {2 * (($segments - 1) * $pitch + $width) + $axis_gap + 2 * $ring_margin}]
        set block_height [expr {$ring_margin + $length + $snake_ends + $below}]
        if {$widest ne "" && $block_width > $widest} {
            continue
        }
        set score [expr {abs($block_width - $block_height)}]
        if {$best eq "" || $score < [dict get $best score]} {
            set best [dict create segments $segments length $length extracted [format %.3f $extracted] \
                score $score]
        }
    }
    if {$best eq ""} {
        set bound [expr {$widest eq "" ? "" : " in a block no wider than $widest um"}]
        error "averager: no snake of segments of at least $segment_min um extracts as $l um within 0.1 %$bound"
    }
    return [dict remove $best score]
}

# RESISTOR UNIT
# Generates the snake with the kit's generator and returns its name, its box and the xpolycontact boxes
# of its outer (left) and inner (right) terminals, relative to its origin.
proc averager::resistor_unit {w snake} {
    variable resistor
    # The kit's generator draws wrongly under "units microns", so run it under Magic's default units.
    set saved [units]
    units default
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__$resistor w $w l [dict get $snake length] \
        nx [dict get $snake segments] snake 1 guard 0 full_metal 1]
    units {*}$saved
    set edit [cellname list self]
    load $unit
    select top cell
    lassign [box values] x0 y0 x1 y1
    set geometry [dict create name $unit box [list $x0 $y0 $x1 $y1] \
        outer [draw::box_of xpolycontact $x0 $y0 0 $y1] \
        inner [draw::box_of xpolycontact 0 $y0 $x1 $y1]]
    load $edit
    return $geometry
}

# MIRRORED SHAPES
# Paints a rectangle or a via given in the left half, and its mirror image in the right half.
proc averager::rects {layer x0 y0 x1 y1} {
    draw::rect $layer $x0 $y0 $x1 $y1
    draw::rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

proc averager::contacts {layer x y} {
    draw::contact $layer $x $y
    draw::contact $layer [expr {-$x}] $y
}

# TERMINAL PAD
# The generator draws only xpolycontact at a terminal; local interconnect, mcon and metal1 cover it.
proc averager::terminal {x0 y0 x1 y1} {
    set cut 0.17
    set inset 0.10
    set xc [expr {($x0 + $x1) / 2.0}]
    rects locali $x0 $y0 $x1 $y1
    rects metal1 $x0 $y0 $x1 $y1
    rects mcon [expr {$xc - $cut / 2.0}] [expr {$y0 + $inset}] [expr {$xc + $cut / 2.0}] [expr {$y1 - $inset}]
}

# DRAW THE AVERAGER
# Draws the block in a new Magic cell of the spec's name, mirror-symmetric about x = 0, inside one p-tap
# guard ring: the left snake and its mirror image side by side under the top of the ring, with their
# inner terminals joined across the axis, and below them a metal4 wire of the middle net across the
# whole block, then the left capacitor and its mirror image. The outer terminal of each snake drops on
# metal1 to a metal2 wire that runs through the bottom plate of its capacitor, which it reaches by a
# via2 between the MiM and the generator's bottom-plate contact, and out of the block at its side. Each
# top plate rises on metal4 to the middle wire, which meets the inner terminals through a via stack on
# the axis. The right-hand subcells are flipped instances of the left-hand ones.
# Returns a dict: name, box (in um), snake (what averager::snake gives) and exits, one dict of net,
# side, x, y, layer and width for each wire that the block draws up to the left or right edge of its
# box, for the caller to continue to its bus.
proc averager::draw {spec} {
    variable capacitor
    variable axis_gap
    variable ring_margin
    variable wire
    variable pad
    variable track_drop
    variable capacitor_margin
    variable capacitor_gap
    variable mim_clearance
    variable exit_pitch
    check $spec
    set name [dict get $spec name]
    set nets [dict get $spec nets]

    load $name
    set side [dict get $spec side]
    set mim [mim_array::unit [dict create device $capacitor w $side l $side]]
    lassign [dict get $mim box] cx0 cy0 cx1 cy1
    set half [expr {$wire / 2.0}]
    set below [expr {$track_drop + $half + $capacitor_margin + $cy1 - $cy0 + $ring_margin}]
    set snake [snake [dict get $spec l] $below [expr {[dict exists $spec widest] ? [dict get $spec widest] : ""}]]
    set unit [resistor_unit [dict get $spec w] $snake]
    lassign [dict get $unit box] rx0 ry0 rx1 ry1

    # SNAKES
    set resistor_x [draw::grid [expr {-$axis_gap / 2.0 - $rx1}]]
    set resistor_y [draw::grid [expr {-$ring_margin - $ry1}]]
    getcell [dict get $unit name] child 0 0 parent $resistor_x $resistor_y
    identify RAP
    getcell [dict get $unit name] h child 0 0 parent [expr {-$resistor_x}] $resistor_y
    identify RAN
    set snake_left [expr {$resistor_x + $rx0}]
    set snake_bottom [expr {$resistor_y + $ry0}]
    foreach terminal {outer inner} {
        lassign [dict get $unit $terminal] tx0 ty0 tx1 ty1
        terminal [expr {$resistor_x + $tx0}] [expr {$resistor_y + $ty0}] \
            [expr {$resistor_x + $tx1}] [expr {$resistor_y + $ty1}]
    }
    lassign [dict get $unit outer] tx0 ty0 tx1 ty1
    set outer_x [expr {$resistor_x + ($tx0 + $tx1) / 2.0}]
    set inner_x1 [expr {$resistor_x + [lindex [dict get $unit inner] 0]}]

    # VERTICAL PLAN
    set middle_y [expr {$snake_bottom - $track_drop}]
    set outer_y [draw::grid [expr {$middle_y - $half - $capacitor_margin - $cy1}]]
    set body_y [expr {$outer_y - $exit_pitch}]
    set inner_bottom [expr {$outer_y + $cy0 - $ring_margin}]

    # CAPACITORS
    # The left capacitor stands beside the outer terminal's via1, clear of the metal3 on the axis.
    set capacitor_x [draw::grid [expr {$outer_x + $draw::via / 2.0 + $capacitor_gap - $cx0}]]
    lassign [dict get $mim capacitor] mx0 my0 mx1 my1
    if {$capacitor_x + $mx1 > -$pad / 2.0 - $mim_clearance} {
        error "averager: $name: a snake of [dict get $snake segments] segments is too narrow for the\
            capacitor of side $side um beside it"
    }
    getcell [dict get $mim name] child 0 0 parent $capacitor_x $outer_y
    identify CAP
    getcell [dict get $mim name] h child 0 0 parent [expr {-$capacitor_x}] $outer_y
    identify CAN

    # GUARD RING
    set inner_left [expr {$snake_left - $ring_margin}]
    set strips [guard_ring::draw ptap $inner_left $inner_bottom [expr {-$inner_left}] 0.0]
    lassign [dict get $strips left] left_edge
    set ring_x [expr {([lindex [dict get $strips left] 0] + [lindex [dict get $strips left] 2]) / 2.0}]

    # OUTER NETS
    set reach [expr {$draw::via / 2.0 + $draw::via_extension}]
    set strap [expr {$draw::via / 2.0}]
    rects metal1 [expr {$outer_x - $strap}] [expr {$outer_y - $reach}] [expr {$outer_x + $strap}] \
        [expr {$snake_bottom + $wire}]
    contacts via1 $outer_x $outer_y
    lassign [dict get $mim bottom] bx0
    set plate_x [expr {$capacitor_x + ($mx1 + $bx0) / 2.0}]
    contacts via2 $plate_x $outer_y
    rects metal2 $left_edge [expr {$outer_y - $half}] [expr {$plate_x + $half}] [expr {$outer_y + $half}]

    # MIDDLE NET
    # The inner terminals meet across the axis on metal1, and a stack of via1, via2 and via3 on the
    # axis carries them to the metal4 wire, which every top plate reaches.
    rects metal1 $inner_x1 $snake_bottom 0.0 [expr {$snake_bottom + $wire}]
    draw::rect metal1 -$strap [expr {$middle_y - $reach}] $strap [expr {$snake_bottom + $wire}]
    draw::rect metal2 -$half [expr {$middle_y - $half}] $half [expr {$middle_y + $half}]
    draw::rect metal3 [expr {-$pad / 2.0}] [expr {$middle_y - $pad / 2.0}] [expr {$pad / 2.0}] \
        [expr {$middle_y + $pad / 2.0}]
    foreach layer {via1 via2 via3} {
        draw::contact $layer 0.0 $middle_y
    }
    lassign [dict get $mim top] tx0 ty0 tx1 ty1
    set top_x [expr {$capacitor_x + ($tx0 + $tx1) / 2.0}]
    rects metal4 [expr {$top_x - $half}] [expr {$outer_y + $ty1 - $half}] [expr {$top_x + $half}] \
        [expr {$middle_y + $half}]
    draw::rect metal4 $left_edge [expr {$middle_y - $half}] [expr {-$left_edge}] [expr {$middle_y + $half}]

    # BODY
    contacts via1 $ring_x $body_y
    rects metal2 $left_edge [expr {$body_y - $half}] [expr {$ring_x + $reach}] [expr {$body_y + $half}]

    # EXITS
    select top cell
    set box [box values]
    lassign $box box_left - box_right
    set exits {}
    foreach {left right y layer} [list [dict get $nets left] [dict get $nets right] $outer_y metal2 \
            [dict get $nets middle] [dict get $nets middle] $middle_y metal4 \
            [dict get $nets body] [dict get $nets body] $body_y metal2] {
        set y [draw::grid $y]
        lappend exits [dict create net $left side left x $box_left y $y layer $layer width $wire] \
            [dict create net $right side right x $box_right y $y layer $layer width $wire]
    }
    return [dict create name $name box $box snake $snake exits $exits]
}

# DEVICE LINES
# The SPICE lines of the four devices as the OTA's schematic names them, for its description netlist.
proc averager::instances {spec} {
    variable resistor
    variable capacitor
    check $spec
    set nets [dict get $spec nets]
    set l [dict get $spec l]
    set side [dict get $spec side]
    foreach key {left right middle body} {
        set $key [dict get $nets $key]
    }
    return [list \
        "XRAP $left $middle $body sky130_fd_pr__$resistor L=$l" \
        "XRAN $right $middle $body sky130_fd_pr__$resistor L=$l" \
        "XCAP $middle $left sky130_fd_pr__$capacitor W=$side L=$side" \
        "XCAN $middle $right sky130_fd_pr__$capacitor W=$side L=$side"]
}

# DESCRIPTION FOR THE STRUCTURE CHECK
# The two capacitors as one group of square MiM units of the spec's side that no centre holds, each the
# other's mirror image, in the ring of the body net. The resistors are held to the ring alone.
proc averager::describe {spec} {
    check $spec
    set nets [dict get $spec nets]
    set middle [dict get $nets middle]
    set side [dict get $spec side]
    return [dict create name [dict get $spec name] body [dict get $nets body] w $side l $side \
        capacitors [dict create \
            CAP [dict create units 1 top $middle bottom [dict get $nets left]] \
            CAN [dict create units 1 top $middle bottom [dict get $nets right]]] \
        matched {} mirror {CAP CAN}]
}
