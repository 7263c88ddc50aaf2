source [file join [file dirname [info script]] array.tcl]

namespace eval cascoded_mirror {
    namespace export check describe draw netlist blocks draw_cell
    variable groups {mirror cascode bias}
    # Spines stand 0.65 um apart, so that a metal3 line 0.34 um wide over each spine keeps 0.30 um from
    # the next (met3.2). 0.34 um holds a via2 with its metal3 enclosure (met3.4).
    variable spine_pitch 0.65
    variable metal3_width 0.34
    # Space between the outer edges of the two mirrors of a cell, n-well included.
    variable gap 1.00
}

# CHECK A MIRROR
# A mirror is a dict: name, device (nfet_01v8 or pfet_01v8), body (the net of the ring, the dummies and
# every mirror device's source), gate (the gate of the mirror devices), ports (in order), mirror (the
# mirror unit as a dict of w, l and rows) and outputs, an ordered dict of device name to a dict of units
# and d. A cascoded output also names its cascode device under cascode and the net between the two under
# node. Where any output is cascoded, the mirror has cascode_gate and cascode, the cascode unit as a dict
# of w, l and rows. Optional keys: bias, a group of its own unit given as w, l, rows and devices as in the
# common-centroid array; stack, the groups from the top (default mirror, cascode, bias); right and order
# as in the common-centroid array, where the nodes count as internal nets.
proc cascoded_mirror::check {mirror} {
    variable groups
    description::check $mirror {name device body gate ports mirror outputs} "cascoded mirror"
    set name [dict get $mirror name]
    set present {mirror}
    set cascoded 0
    dict for {device output} [dict get $mirror outputs] {
        foreach key {units d} {
            if {![dict exists $output $key]} {
                error "cascoded mirror: $name: output $device has no $key"
            }
        }
        if {[dict exists $output cascode] != [dict exists $output node]} {
            error "cascoded mirror: $name: output $device names a cascode without its node, or a node without\
                its cascode"
        }
        incr cascoded [dict exists $output cascode]
    }
    if {$cascoded} {
        foreach key {cascode_gate cascode} {
            if {![dict exists $mirror $key]} {
                error "cascoded mirror: $name: an output is cascoded, but the mirror has no $key"
            }
        }
        lappend present cascode
    }
    if {[dict exists $mirror bias]} {
        lappend present bias
    }
    foreach group $present {
        foreach key [expr {$group eq "bias" ? {w l rows devices} : {w l rows}}] {
            if {![dict exists $mirror $group $key]} {
                error "cascoded mirror: $name: the $group unit has no $key"
            }
        }
    }
    set stack [expr {[dict exists $mirror stack] ? [dict get $mirror stack] : [lmap group $groups {
        if {$group ni $present} continue
        set group
    }]}]
    if {[lsort $stack] ne [lsort $present]} {
        error "cascoded mirror: $name: the stack $stack does not list each of the groups $present once"
    }
    return $stack
}

# DESCRIBE A MIRROR
# The description of the common-centroid array that draws the mirror: the mirror devices in one group,
# the cascodes in another and the bias devices in a third, each with its own unit, stacked as the mirror
# gives. A plain output is one mirror device with its drain on d. A cascoded output is a mirror device
# with its drain on the node and a cascode device from the node to d. The nodes are internal nets, with
# a spine each but no port. Spines stand wide enough for metal3 over each (see spine_pitch).
proc cascoded_mirror::describe {mirror} {
    variable spine_pitch
    set stack [check $mirror]
    set body [dict get $mirror body]
    set mirrors [dict create]
    set cascodes [dict create]
    set nodes {}
    dict for {device output} [dict get $mirror outputs] {
        set units [dict get $output units]
        if {[dict exists $output cascode]} {
            set node [dict get $output node]
            lappend nodes $node
            dict set mirrors $device [dict create units $units d $node g [dict get $mirror gate] s $body]
            dict set cascodes [dict get $output cascode] [dict create units $units d [dict get $output d] \
                g [dict get $mirror cascode_gate] s $node]
        } else {
            dict set mirrors $device [dict create units $units d [dict get $output d] \
                g [dict get $mirror gate] s $body]
        }
    }
    set members [dict create mirror $mirrors cascode $cascodes]
    if {[dict exists $mirror bias]} {
        dict set members bias [dict get $mirror bias devices]
    }
    set groups {}
    foreach group $stack {
        set unit [dict get $mirror $group]
        lappend groups [dict create name $group w [dict get $unit w] l [dict get $unit l] \
            rows [dict get $unit rows] devices [dict get $members $group]]
    }
    set cell [dict create name [dict get $mirror name] device [dict get $mirror device] body $body \
        ports [dict get $mirror ports] internal $nodes spine_pitch $spine_pitch groups $groups]
    foreach key {right order} {
        if {[dict exists $mirror $key]} {
            dict set cell $key [dict get $mirror $key]
        }
    }
    return $cell
}

# DRAW ONE MIRROR
# Draws the mirror in a new Magic cell of its name, inside one guard ring, and returns what the array
# returns with the name and the cell's bounding box in um.
proc cascoded_mirror::draw {mirror} {
    set drawn [array_layout::draw [describe $mirror]]
    select top cell
    dict set drawn box [box values]
    dict set drawn name [dict get $mirror name]
    return $drawn
}

# CHECK A CELL OF TWO MIRRORS
# A cell is a dict: name, ports (in order) and mirrors, two mirror descriptions, the bottom one first.
# Each net of a mirror's ports is a port of the cell or a port of the other mirror too.
proc cascoded_mirror::check_cell {cell} {
    foreach key {name ports mirrors} {
        if {![dict exists $cell $key]} {
            error "cascoded mirror: the cell description has no $key"
        }
    }
    set name [dict get $cell name]
    set mirrors [dict get $cell mirrors]
    if {[llength $mirrors] != 2} {
        error "cascoded mirror: $name: a cell holds two mirrors, not [llength $mirrors]"
    }
    set ports [dict get $cell ports]
    set reached {}
    foreach mirror $mirrors other [lreverse $mirrors] {
        check $mirror
        foreach net [dict get $mirror ports] {
            if {$net ni $ports && $net ni [dict get $other ports]} {
                error "cascoded mirror: $name: net $net of [dict get $mirror name] reaches neither a port nor\
                    the other mirror"
            }
            lappend reached $net
        }
    }
    foreach port $ports {
        if {$port ni $reached} {
            error "cascoded mirror: $name: port $port reaches no mirror"
        }
    }
}

# ARRAYS OF A CELL
# The common-centroid description of each mirror, bottom first.
proc cascoded_mirror::blocks {cell} {
    check_cell $cell
    return [lmap mirror [dict get $cell mirrors] {describe $mirror}]
}

# SCHEMATIC NETLIST
# Writes the cell's own SPICE netlist from its description, never from the layout: one subcircuit with
# a kit device instance for each unit and each dummy of both mirrors, in the order drawn, with no
# multiplier. The subcircuit is flat, as sign-off extracts the layout.
proc cascoded_mirror::netlist {cell path} {
    set blocks [blocks $cell]
    set name [dict get $cell name]
    set lines [list "* $name: cascoded mirrors written by layout/lib/cascoded_mirror.tcl" \
        ".subckt $name [join [dict get $cell ports]]"]
    set dummies 0
    foreach block $blocks {
        lappend lines {*}[common_centroid::instances $block dummies]
    }
    lappend lines ".ends"

    return [description::write_netlist $path $lines]
}

# DRAW A CELL OF TWO MIRRORS
# Draws each mirror as its own subcell and places the second above the first, both arrays starting at
# x = 0. A net that both mirrors share must take the same spine slot at the left in both, and a metal3
# line over that spine joins them. Every other port of the cell leaves the cell on metal3 over its spine,
# downward from the bottom mirror and upward from the top one, and carries its label there. The body
# ports are labelled on metal1 over the outer strip of their mirror's ring.
proc cascoded_mirror::draw_cell {cell} {
    variable gap
    variable metal3_width
    check_cell $cell
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    set drawn [lmap mirror [dict get $cell mirrors] {draw $mirror}]

    # PLACEMENT
    load $name
    set offsets {}
    set top 0.0
    foreach block $drawn {
        lassign [dict get $block box] x0 y0 x1 y1
        set offset [expr {[llength $offsets] ? [draw::grid [expr {$top + $gap - $y0}]] : 0.0}]
        getcell [dict get $block name] child 0 0 parent 0 $offset
        lappend offsets $offset
        set top [expr {$y1 + $offset}]
    }
    lassign $drawn lower upper
    lassign $offsets lower_offset upper_offset
    set bottom [expr {[lindex [dict get $lower box] 1] + $lower_offset}]

    # SHARED NETS
    set half [expr {$metal3_width / 2.0}]
    set labels [dict create]
    dict for {net x} [dict get $lower spines] {
        if {![dict exists $upper spines $net]} {
            continue
        }
        if {abs([dict get $upper spines $net] - $x) > 1e-6 || $x > 0} {
            error "cascoded mirror: $name: net $net stands at x = [draw::grid $x] um in [dict get $lower name]\
                and at [draw::grid [dict get $upper spines $net]] um in [dict get $upper name], not in one slot\
                at the left"
        }
        set y0 [expr {[lindex [draw::centres [dict get $lower tracks] 2 $net] end] + $lower_offset}]
        set y1 [expr {[lindex [draw::centres [dict get $upper tracks] 2 $net] 0] + $upper_offset}]
        set box [list [expr {$x - $half}] [expr {$y0 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]]
        draw::via2_pad $x $y0
        draw::via2_pad $x $y1
        draw::rect metal3 {*}$box
        dict set labels $net [list metal3 {*}$box]
    }

    # PORTS
    set mirrors [dict get $cell mirrors]
    foreach block $drawn offset $offsets side {bottom top} edge [list $bottom $top] mirror $mirrors {
        dict for {net x} [dict get $block spines] {
            if {$net ni $ports || [dict exists $labels $net]} {
                continue
            }
            set centres [draw::centres [dict get $block tracks] 2 $net]
            if {$side eq "bottom"} {
                set y [expr {[lindex $centres 0] + $offset}]
                set box [list [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$y + $half}]]
            } else {
                set y [expr {[lindex $centres end] + $offset}]
                set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $edge]
            }
            draw::via2_pad $x $y
            draw::rect metal3 {*}$box
            dict set labels $net [list metal3 {*}$box]
        }
        set body [dict get $mirror body]
        if {$body in $ports} {
            lassign [dict get $block strips $side] sx0 sy0 sx1 sy1
            set box [list $sx0 [expr {$sy0 + $offset}] $sx1 [expr {$sy1 + $offset}]]
            draw::rect metal1 {*}$box
            dict set labels $body [list metal1 {*}$box]
        }
    }

    # LABELS
    # Ports are labelled in the cell's port order, which Magic keeps as the order of its ports.
    foreach port $ports {
        if {![dict exists $labels $port]} {
            error "cascoded mirror: $name: port $port has no way out of its mirror"
        }
        lassign [dict get $labels $port] layer x0 y0 x1 y1
        draw::label $port $layer $x0 $y0 $x1 $y1
    }
    foreach net [dict keys $labels] {
        if {$net ni $ports} {
            lassign [dict get $labels $net] layer x0 y0 x1 y1
            box values [draw::grid $x0] [draw::grid $y0] [draw::grid $x1] [draw::grid $y1]
            magic::label $net c $layer
        }
    }
    return [dict create mirrors $drawn offsets $offsets]
}
