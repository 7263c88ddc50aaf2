source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project layout lib assembly.tcl]
source [file join $project layout cells ota.tcl]
set ota_cell [cell::ota [sizes::read [file join $project sizing sizes.tcl]]]

# A cell of two one-group arrays, one above the other, joined by buses.
proc small_cell {} {
    set upper [dict create name upper device pfet_01v8 body VDD ports {OUT A VDD} right {OUT} \
        groups [list [dict create name pair w 1 l 0.5 slots [dict get [placement::mirrored {MA MB 2} {} 2 2] slots] \
        devices {MA {units 2 d OUT g A s VDD} MB {units 2 d A g A s VDD}}]]]
    set lower [dict create name lower device nfet_01v8 body VSS ports {OUT B VSS} right {OUT} \
        groups [list [dict create name pair w 1 l 0.5 rows 1 \
        devices {MC {units 2 d OUT g B s VSS} MD {units 2 d B g B s VSS}}]]]
    return [dict create name small ports {OUT A B VDD VSS} \
        buses {left {A VDD} right {OUT B VSS}} \
        tiers [list [list [dict create kind array description $upper body_exits left]] \
            [list [dict create kind array description $lower body_exits right]]]]
}

# CHECK
test assembly-1.1 {a whole description passes} -body {
    assembly::check [small_cell]
} -result {}

test assembly-1.2 {a description without tiers fails} -body {
    assembly::check [dict remove [small_cell] tiers]
} -returnCodes error -result {assembly: the cell description has no tiers}

test assembly-1.3 {a port without a bus fails} -body {
    assembly::check [dict replace [small_cell] buses {left {A} right {OUT B VSS}}]
} -returnCodes error -result {assembly: small: port VDD has no bus}

test assembly-1.4 {a tier of three blocks fails} -body {
    set cell [small_cell]
    set block [lindex [dict get $cell tiers] 0 0]
    assembly::check [dict set cell tiers [list [list $block $block $block]]]
} -returnCodes error -result {assembly: small: a tier holds one block or two, not 3}

test assembly-1.5 {an unknown block kind and a body exit on no side fail} -body {
    set cell [small_cell]
    set block [lindex [dict get $cell tiers] 0 0]
    list [catch {assembly::check [dict replace $cell tiers [list [list [dict replace $block kind wall]]]]} one] $one \
        [catch {assembly::check [dict replace $cell tiers [list [list [dict replace $block body_exits up]]]]} other] $other
} -result {1 {assembly: small: block kind 'wall' is neither array nor averager} 1 {assembly: small: body exit side 'up' is neither left nor right}}

test assembly-1.6 {a bus that repeats a net fails} -body {
    assembly::check [dict replace [small_cell] buses {left {A VDD A} right {OUT B VSS}}]
} -returnCodes error -result {assembly: small: the left buses A VDD A repeat a net}

test assembly-1.7 {a group with both rows and slots fails} -body {
    set cell [small_cell]
    set block [lindex [dict get $cell tiers] 1 0]
    dict set block description groups [list [dict merge [lindex [dict get $block description groups] 0] {slots {{MC MD MD MC}}}]]
    assembly::check [dict set cell tiers [list [list $block]]]
} -returnCodes error -result {common centroid: lower, group pair: a group has either rows or slots}

test assembly-1.8 {an array block may stand under the buses, and an under_buses other than 0 or 1 fails} -body {
    set cell [small_cell]
    set block [lindex [dict get $cell tiers] 0 0]
    list [assembly::check [dict replace $cell tiers [list [list [dict replace $block under_buses 1]]]]] \
        [catch {assembly::check [dict replace $cell tiers [list [list [dict replace $block under_buses yes]]]]} message] \
        $message
} -result {{} 1 {assembly: small: under_buses is 'yes', not 0 or 1}}

test assembly-1.9 {an averager block under the buses fails} -body {
    foreach tier [dict get $ota_cell tiers] {
        if {[dict get [lindex $tier 0] kind] eq "averager"} {
            set averager [lindex $tier 0]
        }
    }
    assembly::check [dict replace $ota_cell tiers [list [list [dict replace $averager under_buses 1]]]]
} -returnCodes error -result {assembly: ota: a block of kind averager stands under the buses, which only an array may}

test assembly-1.10 {a block under the buses beside another in its tier fails} -body {
    set cell [small_cell]
    set block [lindex [dict get $cell tiers] 0 0]
    assembly::check [dict replace $cell tiers [list [list [dict replace $block under_buses 1] $block]]]
} -returnCodes error -result {assembly: small: a block under the buses stands beside another in its tier}

# NETLIST
# The description netlist of the OTA holds the schematic's devices, dummies aside: every unit's nets,
# model, width and length once.
proc units_of {path} {
    set channel [open $path r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    set units {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)} $line -> name] || [string match DUMMY* $name]} {
            continue
        }
        set model [lsearch -glob $line sky130_fd_pr__*]
        set w [expr {[regexp -nocase {\mw=(\S+)} $line -> w] ? double($w) : ""}]
        regexp -nocase {\ml=(\S+)} $line -> l
        lappend units [list {*}[lrange $line 1 $model] $w [expr {double($l)}]]
    }
    return [lsort $units]
}

test assembly-2.1 {the OTA's description netlist holds the schematic's units and passives} -body {
    set path [assembly::netlist $ota_cell [file join [temporaryDirectory] ota_description.spice]]
    set schematic [file join $project build netlist ota.spice]
    expr {[units_of $path] eq [units_of $schematic]}
} -cleanup {
    file delete [file join [temporaryDirectory] ota_description.spice]
} -result 1

# HEIGHTS OF THE EXITS
# Two placed blocks: the upper one offers net N at three heights, the lower one at one.
proc placed {upper_dy lower_dy} {
    set upper [dict create dy $upper_dy exits [list [dict create net N side left x 0 y 3 heights {1 2 3}]]]
    set lower [dict create dy $lower_dy exits [list [dict create net N side left x 0 y 0]]]
    return [list $upper $lower]
}

# The chosen height of the first block's exit.
proc first_height {blocks} {
    return [dict get [lindex [dict get [lindex $blocks 0] exits] 0] y]
}

test assembly-3.1 {an exit takes the height nearest the other block's exit, below it or above it} -body {
    list [first_height [assembly::heights [placed 0 -10]]] [first_height [assembly::heights [placed 0 10]]]
} -result {1 3}

test assembly-3.2 {an exit whose net no other block has on its side keeps its own height} -body {
    set blocks [placed 0 -10]
    lset blocks 1 [dict replace [lindex $blocks 1] exits [list [dict create net N side right x 0 y 0]]]
    first_height [assembly::heights $blocks]
} -result 3

test assembly-3.3 {an exit between two others takes the height nearest their middle} -body {
    set blocks [placed 0 -10]
    lappend blocks [dict create dy 12 exits [list [dict create net N side left x 0 y 0]]]
    first_height [assembly::heights $blocks]
} -result 1

cleanupTests
