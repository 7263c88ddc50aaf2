# Each capacitor of a unit-MiM array, the ratios asked for and each net's capacitance to the body net,
# from the capacitance between the ports of the extracted cell.
# tclsh characterise/capacitors.tcl CELL SIZES MATRIX REPORT [FIRST/SECOND ...]
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout lib sizes.tcl]
source [file join [file dirname $here] layout lib mim_array.tcl]
source [file join $here capacitance.tcl]
namespace eval cell {}

namespace eval capacitors {}

# CAPACITORS OF A CELL
# Returns a dict of capacitor name to units, top, bottom and value in fF. Two capacitors on the same two
# nets cannot be told apart by their ports, so such a cell is refused.
proc capacitors::values {cell result} {
    mim_array::check $cell
    set values [dict create]
    set pairs {}
    dict for {name plates} [dict get $cell capacitors] {
        set pair [lsort [list [dict get $plates top] [dict get $plates bottom]]]
        if {$pair in $pairs} {
            error "capacitors: two capacitors of [dict get $cell name] lie between [join $pair { and }]"
        }
        lappend pairs $pair
        dict set values $name [dict merge $plates \
            [dict create value [capacitance::coupling $result [dict get $plates top] [dict get $plates bottom]]]]
    }
    return $values
}

# RATIOS
# Each request is FIRST/SECOND, two capacitors of the cell.
proc capacitors::ratios {values requests} {
    set ratios {}
    foreach request $requests {
        set names [split $request /]
        if {[llength $names] != 2} {
            error "capacitors: the ratio '$request' is not FIRST/SECOND"
        }
        foreach name $names {
            if {![dict exists $values $name]} {
                error "capacitors: the ratio $request names $name, which is not a capacitor of the cell"
            }
        }
        lassign $names first second
        lappend ratios $request [expr {[dict get $values $first value] / [dict get $values $second value]}]
    }
    return $ratios
}

# REPORT
proc capacitors::report {cell values ratios result} {
    set body [dict get $cell body]
    set lines [list "CAPACITORS OF [dict get $cell name] (fF)"]
    lappend lines [format "%-8s %-6s %-6s %5s %10s %10s" capacitor top bottom units value per_unit]
    dict for {name value} $values {
        lappend lines [format "%-8s %-6s %-6s %5d %10.3f %10.4f" $name [dict get $value top] [dict get $value bottom] \
            [dict get $value units] [dict get $value value] [expr {[dict get $value value] / [dict get $value units]}]]
    }
    lappend lines "" "RATIOS"
    foreach {request ratio} $ratios {
        lappend lines [format "%-12s %.5f" $request $ratio]
    }
    lappend lines "" "NETS (fF): to $body holds the substrate, the ring, the dummies and the shields"
    lappend lines [format "%-8s %10s %10s" net to_$body total]
    foreach port [dict get $cell ports] {
        if {$port ne $body} {
            lappend lines [format "%-8s %10.3f %10.3f" $port [capacitance::coupling $result $port $body] \
                [dict get $result total $port]]
        }
    }
    return "[join $lines \n]\n"
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 4} {
        puts stderr "usage: tclsh characterise/capacitors.tcl CELL SIZES MATRIX REPORT \[FIRST/SECOND ...\]"
        exit 2
    }
    lassign $::argv name sizes_path matrix report
    if {[catch {
        source [file join [file dirname $here] layout cells $name.tcl]
        set cell [cell::$name [sizes::read $sizes_path]]
        set result [capacitance::read $matrix]
        set values [capacitors::values $cell $result]
        set text [capacitors::report $cell $values [capacitors::ratios $values [lrange $::argv 4 end]] $result]
        set channel [open $report w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
    puts -nonewline $text
}
