namespace eval draw {
    namespace export grid rect via1 via2_pad contact label box_of centres
    # Via1 as Magic draws it (cut with its enclosure) and the metal beyond it in one direction.
    variable via 0.26
    variable via_extension 0.03
    # Each via as Magic draws it, a square of the cut with its least enclosure.
    variable contacts {via1 0.26 via2 0.28 via3 0.32}
    # Metal2 beyond a via2 along a track, on both sides (via2.4a).
    variable via2_reach 0.185
}

# GRID
# Rounds a length in um to the 5 nm manufacturing grid.
proc draw::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# PAINT A RECTANGLE
proc draw::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "draw: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# VIA AT A POINT
proc draw::contact {layer x y} {
    variable contacts
    if {![dict exists $contacts $layer]} {
        error "draw: $layer is not one of the vias [dict keys $contacts]"
    }
    set half [expr {[dict get $contacts $layer] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::via1 {x y} {
    contact via1 $x $y
}

# VIA2 ON A TRACK END
# A track ends just past a via2, so a metal2 pad gives the via2 the metal2 it needs on both sides along
# the track.
proc draw::via2_pad {x y} {
    variable via2_reach
    set half [expr {[dict get $draw::contacts via2] / 2.0}]
    rect metal2 [expr {$x - $via2_reach}] [expr {$y - $half}] [expr {$x + $via2_reach}] [expr {$y + $half}]
    contact via2 $x $y
}

# PORT LABEL
# Labels a port on the given metal over the whole rectangle and makes it a port.
proc draw::label {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    magic::label $name c $layer
    port make
}

# BOX OF A LAYER IN A CELL
# The bounding box of the layer's shapes inside a search window of the cell that is being edited.
proc draw::box_of {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "draw: no $layer in the window $x0 $y0 $x1 $y1"
    }
    return $found
}

# TRACK CENTRES OF A NET
# The centres, lowest first, of the tracks whose key, split at commas, holds the net in the given field.
proc draw::centres {tracks field net} {
    set centres {}
    dict for {key centre} $tracks {
        if {[lindex [split $key ,] $field] eq $net} {
            lappend centres $centre
        }
    }
    return [lsort -real $centres]
}
