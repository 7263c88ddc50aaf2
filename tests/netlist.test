source [file join [file dirname [file normalize [info script]]] common.tcl]

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc triode_netlist {} {
    set sizes [sizes::read [file join $::project sizing sizes.tcl]]
    set path [file join [temporaryDirectory] triode_array.spice]
    common_centroid::netlist [cell::triode_array $sizes] $path
    set lines [read_lines $path]
    file delete $path
    return $lines
}

proc small_cell {} {
    return [dict create name small device nfet_01v8 w 1 l 2 rows 1 body VSS ports {D G S VSS} \
        devices [dict create MA [dict create units 2 d D g G s S]]]
}

# THE TRIODE ARRAY NETLIST
test netlist-1.1 {one instance a unit and one a dummy, with no multiplier} -body {
    set lines [triode_netlist]
    list [llength [lsearch -all $lines X*]] [llength [lsearch -all $lines XDUMMY*]] [lsearch -all $lines *m=*]
} -result {22 4 {}}

test netlist-1.2 {each device has its units on its own nets} -body {
    set lines [triode_netlist]
    list [lmap line [lsearch -all -inline $lines XMFP_*] {lrange $line 0 5}] \
        [lmap line [lsearch -all -inline $lines XM1_*] {lrange $line 0 5}]
} -result {{{XMFP_0 OUTP VTUNE SUMP VSS sky130_fd_pr__nfet_01v8} {XMFP_1 OUTP VTUNE SUMP VSS sky130_fd_pr__nfet_01v8}} {{XM1_0 D1 D1 VS VSS sky130_fd_pr__nfet_01v8} {XM1_1 D1 D1 VS VSS sky130_fd_pr__nfet_01v8}}}

test netlist-1.5 {every unit has the size of the sizes source} -body {
    set triode [dict get [sizes::read [file join $project sizing sizes.tcl]] triode]
    set size [list w=[dict get $triode w] l=[dict get $triode l]]
    list [lsort -unique [lmap line [lsearch -all -inline [triode_netlist] X*] {lrange $line 6 7}]] $size
} -match glob -result {{{w=* l=*}} {w=* l=*}}

test netlist-1.3 {every dummy has drain, gate, source and body on the body net} -body {
    lsort -unique [lmap line [lsearch -all -inline [triode_netlist] XDUMMY*] {lrange $line 1 4}]
} -result {{VSS VSS VSS VSS}}

test netlist-1.4 {the subcircuit line lists the ports in order} -body {
    lindex [triode_netlist] 1
} -result {.subckt triode_array D1 OUTP SUMP D2 OUTN SUMN VS D101 VTUNE VREC VSS}

# CELL DESCRIPTIONS THAT DO NOT HOLD
test netlist-2.1 {a net that is not a port} -body {
    set cell [small_cell]
    dict set cell devices MA s X
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: net X of device MA is not a port}

test netlist-2.2 {a port that reaches no device} -body {
    set cell [small_cell]
    dict set cell ports {D G S VSS EXTRA}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: port EXTRA reaches no device}

test netlist-2.3 {a body net that is not a port} -body {
    set cell [small_cell]
    dict set cell body VDD
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: the body net VDD is not a port}

test netlist-2.4 {a device without a gate} -body {
    set cell [small_cell]
    dict set cell devices MA [dict create units 2 d D s S]
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: device MA has no g}

test netlist-2.5 {a description without rows} -body {
    common_centroid::check [dict remove [small_cell] rows]
} -returnCodes error -result {common centroid: the cell description has no rows}

test netlist-2.6 {a track order that leaves out a port} -body {
    set cell [small_cell]
    dict set cell order {D G VSS}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: the track order D G VSS does not list each port once}

test netlist-2.7 {a track order that repeats a port other than the body} -body {
    set cell [small_cell]
    dict set cell order {D G G S VSS}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: the track order D G G S VSS does not list each port once}

test netlist-2.8 {a track order that leaves out the body net} -body {
    set cell [small_cell]
    dict set cell order {D G S}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: the track order D G S does not list each port once}

test netlist-2.9 {a track order with two body shields} -body {
    set cell [small_cell]
    dict set cell order {VSS D VSS G VSS S}
    dict get [common_centroid::check $cell] columns
} -result 2

test netlist-2.10 {a right-hand spine for the body net} -body {
    set cell [small_cell]
    dict set cell right {VSS}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: VSS is listed at the right but is not a port with a spine}

test netlist-2.11 {a port named twice} -body {
    set cell [small_cell]
    dict set cell ports {D G S D VSS}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: the ports D G S D VSS repeat a name}

test netlist-2.12 {orders that the rows take in turn, each listing every port once} -body {
    set cell [small_cell]
    dict set cell orders {{D G S VSS} {S G D VSS}}
    dict get [common_centroid::check $cell] columns
} -result 2

test netlist-2.13 {orders of which the second leaves out a port} -body {
    set cell [small_cell]
    dict set cell orders {{D G S VSS} {S G VSS}}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: the track order S G VSS does not list each port once}

test netlist-2.14 {both order and orders} -body {
    set cell [small_cell]
    dict set cell order {D G S VSS}
    dict set cell orders {{D G S VSS}}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: the description gives both order and orders}

test netlist-2.15 {orders that hold no order} -body {
    set cell [small_cell]
    dict set cell orders {}
    common_centroid::check $cell
} -returnCodes error -result {common centroid: small: the description gives no order in orders}

cleanupTests
