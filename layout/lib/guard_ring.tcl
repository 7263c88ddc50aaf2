source [file join [file dirname [info script]] draw.tcl]

namespace eval guard_ring {
    namespace export draw
    # Tap strip width: a 0.17 um contact with 0.12 um of tap on each side (licon.7).
    variable width 0.41
    variable contact 0.17
    # N-well beyond the n-tap (nsd enclosure by nwell, 0.18 um, rounded up).
    variable well 0.20
}

# DRAW A GUARD RING
# Draws a closed ring of tap, local interconnect and metal1 just outside the inner box, in the cell being
# edited: p-tap (psd) around nfets, n-tap (nsd) in an n-well that also covers the inner box around pfets.
# The four sides overlap at the corners, so the ring is closed in every layer.
# Returns the ring's four metal1 strips as a dict of left, right, bottom and top boxes.
proc guard_ring::draw {kind x0 y0 x1 y1} {
    variable width
    variable contact
    variable well
    switch -- $kind {
        ptap {set tap psd; set cut psc}
        ntap {set tap nsd; set cut nsc}
        default {error "guard ring: kind $kind is neither ptap nor ntap"}
    }
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1
    set strips [dict create \
        left [list $ox0 $oy0 $x0 $oy1] \
        right [list $x1 $oy0 $ox1 $oy1] \
        bottom [list $ox0 $oy0 $ox1 $y0] \
        top [list $ox0 $y1 $ox1 $oy1]]

    if {$kind eq "ntap"} {
        draw::rect nwell [expr {$ox0 - $well}] [expr {$oy0 - $well}] [expr {$ox1 + $well}] [expr {$oy1 + $well}]
    }
    set inset [expr {($width - $contact) / 2.0}]
    dict for {side strip} $strips {
        lassign $strip sx0 sy0 sx1 sy1
        draw::rect $tap $sx0 $sy0 $sx1 $sy1
        draw::rect locali $sx0 $sy0 $sx1 $sy1
        draw::rect metal1 $sx0 $sy0 $sx1 $sy1
    }

    # CONTACTS
    # Tap contacts and mcon run along the middle of each strip and stop short of the outer corners.
    dict for {side strip} $strips {
        lassign $strip sx0 sy0 sx1 sy1
        set cx0 [expr {$sx0 + $inset}]
        set cy0 [expr {$sy0 + $inset}]
        set cx1 [expr {$sx1 - $inset}]
        set cy1 [expr {$sy1 - $inset}]
        draw::rect $cut $cx0 $cy0 $cx1 $cy1
        draw::rect mcon $cx0 $cy0 $cx1 $cy1
    }
    return $strips
}
