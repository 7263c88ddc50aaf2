# Sums the extracted capacitance on the OTA's outputs and inputs and prints each pair's mismatch, as the
# command of sign-off's bench "wiring": tclsh characterise/wiring.tcl CELL
# SIGNOFF_NETLIST names the flat extracted netlist, in which CELL has the nets OUTP, OUTN, INP and INN.
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval wiring {
    variable pairs {output OUTP OUTN input INP INN}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# CAPACITOR VALUES
# A capacitance in SPICE notation, in farads: a number, a scale factor and an F, as in 3e-15, 1.2f or
# 0.5fF. Sign-off writes the first form and Magic's own netlist the second. SPICE reads a bare F as
# femto, so 3F is 3 fF, and we read it so too.
proc wiring::farads {text where} {
    variable scales
    if {![regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?f?$} $text -> number scale]} {
        error "wiring: $where has '$text', not a capacitance"
    }
    set value [ngspice::number $number $where wiring]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    if {abs($value) == Inf} {
        error "wiring: $where has '$text', not a finite capacitance"
    }
    return $value
}

# The two nodes and the value in farads of every capacitor among the lines. A capacitor line is its
# name, two nodes and a value, and nothing else.
proc wiring::capacitors {path lines} {
    set result {}
    foreach item $lines {
        lassign $item number line
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "wiring: $path:$number does not parse as a capacitor: [string trim $line]"
        }
        lassign $words name first second value
        lappend result [list $first $second [wiring::farads $value "$path:$number"]]
    }
    return $result
}

# NETS OF THE NODES
# The net among nets that the node is or is a piece NET__* of, or "" for none.
proc wiring::net {node nets} {
    set net [bench::net $node]
    foreach name $nets {
        if {[string equal -nocase $name $net]} {
            return $name
        }
    }
    return ""
}

# CAPACITANCE ON THE NETS
# The sum in farads of the capacitors with a node on each net, as a dict. A capacitor between two nets
# counts for both, and one between pieces of the same net stores no charge and counts for none. Every
# net must have a capacitor.
proc wiring::sums {capacitors nets what} {
    set sums [dict create]
    set counts [dict create]
    foreach net $nets {
        dict set sums $net 0.0
        dict set counts $net 0
    }
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        set one [wiring::net $first $nets]
        set two [wiring::net $second $nets]
        if {$one eq $two} {
            continue
        }
        foreach net [list $one $two] {
            if {$net ne ""} {
                dict set sums $net [expr {[dict get $sums $net] + $farads}]
                dict incr counts $net
            }
        }
    }
    foreach net $nets {
        if {[dict get $counts $net] == 0} {
            error "wiring: $what has no capacitor on $net"
        }
    }
    return $sums
}

# The sums of the nets in a subcircuit of the netlist.
proc wiring::measure_nets {path cell nets} {
    set capacitors [wiring::capacitors $path [bench::subcircuit $path $cell wiring]]
    return [wiring::sums $capacitors $nets "subcircuit $cell of $path"]
}

# MISMATCH
# The difference of two capacitances over the larger, in percent.
proc wiring::mismatch {first second} {
    set larger [expr {max($first, $second)}]
    if {$larger <= 0} {
        error "wiring: there is no capacitance to take a mismatch of"
    }
    return [expr {100.0 * abs($first - $second) / $larger}]
}

# ONE RUN
# The capacitance of each net in fF and the mismatch of each pair, as lines "name = number". No corner
# bears on the extracted capacitors, so the corner, header and folder go unused.
proc wiring::measure {cell corner header netlist folder} {
    variable pairs
    set nets [concat {*}[lmap {pair positive negative} $pairs {list $positive $negative}]]
    set sums [wiring::measure_nets $netlist $cell $nets]
    set figures {}
    foreach net $nets {
        lappend figures [string tolower $net]_ff [expr {1e15 * [dict get $sums $net]}]
    }
    foreach {pair positive negative} $pairs {
        lappend figures ${pair}_mismatch_pct [wiring::mismatch [dict get $sums $positive] [dict get $sums $negative]]
    }
    return [bench::lines $figures]
}

# MAIN
# Runs only when tclsh runs this file, so that the tests can source it.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main wiring {tclsh characterise/wiring.tcl CELL} wiring::measure
}
