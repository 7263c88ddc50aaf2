source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project layout lib averager.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set ota [dict get [sizes::read [file join $project sizing sizes.tcl]] ota]
set spec [dict create name averager w [dict get $ota averager_w] l [dict get $ota averager_l] \
    side [dict get $ota bypass_side] nets {left OUTP right OUTN middle MID body VSS}]

# The block of the project's sizes, drawn, extracted and checked in one Magic run that the layout tests
# share: a dict of folder, drawn (what averager::draw returns), drc (Magic's error count) and metal3
# (the box of all metal3 in the flat block).
proc averager_build {} {
    if {[info exists ::averager_build]} {
        return $::averager_build
    }
    set folder [file join [temporaryDirectory] averager]
    file delete -force $folder
    file mkdir $folder
    if {[catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $::cases averager_build.tcl] \
            $::project $folder $::spec < /dev/null 2>@1} output]
        || ![regexp -line {^drawn: (.*)$} $output -> drawn] || ![regexp -line {^drc: (\d+)$} $output -> count]
        || ![regexp -line {^metal3: (.*)$} $output -> metal3]} {
        error "averager build failed: $output"
    }
    set ::averager_build [dict create folder $folder drawn $drawn drc $count metal3 $metal3]
    return $::averager_build
}

# Each exit label of the flat extraction, as NET_side, and the name of the node that it lies on.
proc exit_nodes {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set nodes {}
    foreach {line name} [regexp -all -line -inline {^(?:node|substrate) "([^"]+)"} $text] {
        dict set nodes $name $name
    }
    foreach {line first second} [regexp -all -line -inline {^equiv "([^"]+)" "([^"]+)"} $text] {
        dict set nodes $second [dict get $nodes $first]
    }
    return [dict filter $nodes key *_left *_right]
}

# The devices of the flat extraction, each as its model, its terminals by the nets that the exits give
# them, and its length.
proc extracted_devices {build} {
    set folder [dict get $build folder]
    set named {}
    dict for {label node} [exit_nodes [file join $folder averager_flat.ext]] {
        dict set named $node [lindex [split $label _] 0]
    }
    set channel [open [file join $folder averager_flat.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    foreach line $lines {
        if {[regexp {^X\S+ (.*) (sky130_fd_pr__\S+) .*l=(\S+)} $line -> terminals model length]} {
            set nets [lmap node $terminals {expr {[dict exists $named $node] ? [dict get $named $node] : $node}}]
            lappend devices [list $model $nets $length]
        }
    }
    return [lsort $devices]
}

# LAYOUT
test averager-1.1 {a build writes the cell with both snakes and both capacitors and gives an exit of each net on its sides} -body {
    set build [averager_build]
    set channel [open [file join [dict get $build folder] averager.mag] r]
    set uses [regexp -all -line {^use sky130_fd_pr__} [read $channel]]
    close $channel
    list $uses [lsort [lmap exit [dict get $build drawn exits] {
        list [dict get $exit net] [dict get $exit side] [dict get $exit layer]
    }]]
} -result {4 {{MID left metal4} {MID right metal4} {OUTN right metal2} {OUTP left metal2} {VSS left metal2} {VSS right metal2}}}

test averager-1.2 {every exit ends on its edge of the box, and its mirror image on the other side at the same height} -body {
    set drawn [dict get [averager_build] drawn]
    lassign [dict get $drawn box] x0 y0 x1 y1
    set faults {}
    if {abs($x0 + $x1) > 1e-6} {
        lappend faults "box from $x0 to $x1"
    }
    set found {}
    foreach exit [dict get $drawn exits] {
        set side [dict get $exit side]
        if {abs([dict get $exit x] - ($side eq "left" ? $x0 : $x1)) > 1e-6} {
            lappend faults "$exit off the edge"
        }
        dict set found $side,[dict get $exit net] $exit
    }
    foreach {left right} {OUTP OUTN MID MID VSS VSS} {
        set one [dict get $found left,$left]
        set other [dict get $found right,$right]
        if {abs([dict get $one x] + [dict get $other x]) > 1e-6
                || [dict remove $one net side x] ne [dict remove $other net side x]} {
            lappend faults "$left $right"
        }
    }
    set faults
} -result {}

test averager-1.3 {exits on one side stand at least 1.0 um apart} -body {
    set heights [lsort -real [lmap exit [dict get [averager_build] drawn exits] {
        if {[dict get $exit side] ne "left"} continue
        dict get $exit y
    }]]
    set gaps [lmap lower [lrange $heights 0 end-1] upper [lrange $heights 1 end] {expr {$upper - $lower}}]
    list [llength $heights] [expr {[tcl::mathfunc::min {*}$gaps] >= 1.0}]
} -result {3 1}

test averager-1.4 {no metal3 reaches the edge of the box} -body {
    set build [averager_build]
    lassign [dict get $build drawn box] x0 y0 x1 y1
    lassign [dict get $build metal3] mx0 my0 mx1 my1
    expr {$mx0 > $x0 && $my0 > $y0 && $mx1 < $x1 && $my1 < $y1}
} -result 1

test averager-1.5 {Magic's full DRC finds no error in the block} -body {
    dict get [averager_build] drc
} -result 0

test averager-1.6 {the exits of one net lie on one node of the flat extraction, and each net on its own} -body {
    set nodes [exit_nodes [file join [dict get [averager_build] folder] averager_flat.ext]]
    set counts {}
    foreach net {MID OUTN OUTP VSS} {
        lappend counts $net [llength [lsort -unique [dict values [dict filter $nodes key ${net}_*]]]]
    }
    list [lsort [dict keys $nodes]] $counts [llength [lsort -unique [dict values $nodes]]]
} -result {{MID_left MID_right OUTN_right OUTP_left VSS_left VSS_right} {MID 1 OUTN 1 OUTP 1 VSS 1} 4}

test averager-1.7 {the flat extraction holds the two snakes and the two MiMs on the nets of the exits} -body {
    lmap device [extracted_devices [averager_build]] {lrange $device 0 1}
} -result {{sky130_fd_pr__cap_mim_m3_1 {MID OUTN}} {sky130_fd_pr__cap_mim_m3_1 {MID OUTP}} {sky130_fd_pr__res_xhigh_po_0p35 {MID OUTP VSS}} {sky130_fd_pr__res_xhigh_po_0p35 {OUTN MID VSS}}}

test averager-1.8 {Magic extracts each snake within 0.1 % of the resistor's length} -body {
    set l [dict get $spec l]
    lmap device [lsearch -all -inline -index 0 [extracted_devices [averager_build]] *res*] {
        expr {abs([lindex $device 2] - $l) <= 0.001 * $l}
    }
} -result {1 1}

# SNAKE
test averager-2.1 {the project's resistor takes an even number of segments on the 10 nm grid} -body {
    set snake [averager::snake 500.0 5.0]
    set length [dict get $snake length]
    list [expr {[dict get $snake segments] % 2}] [expr {abs($length * 100 - round($length * 100)) < 1e-6}] \
        [expr {abs([dict get $snake extracted] - 500.0) <= 0.5}]
} -result {0 1 1}

test averager-2.2 {a length that no snake of two segments reaches} -body {
    averager::snake 2.0 5.0
} -returnCodes error -result {averager: no snake of segments of at least 0.50 um extracts as 2.0 um within 0.1 %}

test averager-2.3 {a bound on the width takes a narrower snake that still extracts as the length} -body {
    set free [averager::snake 500.0 5.0]
    set bound [averager::snake 500.0 5.0 24]
    set width [expr {2 * (([dict get $bound segments] - 1) * $averager::pitch + $averager::width) \
        + $averager::axis_gap + 2 * $averager::ring_margin}]
    list [expr {[dict get $bound segments] < [dict get $free segments]}] [expr {$width <= 24}] \
        [expr {abs([dict get $bound extracted] - 500.0) <= 0.5}]
} -result {1 1 1}

test averager-2.4 {a bound narrower than any snake fails} -body {
    averager::snake 500.0 5.0 3
} -returnCodes error -result {averager: no snake of segments of at least 0.50 um extracts as 500.0 um within 0.1 % in a block no wider than 3 um}

# SPEC
test averager-3.7 {a bound on the width that is no number} -body {
    averager::draw [dict replace $spec widest wide]
} -returnCodes error -result {averager: averager: widest is 'wide', not a positive width in um}

test averager-3.1 {a spec without its side} -body {
    averager::draw [dict remove $spec side]
} -returnCodes error -result {averager: the spec has no side}

test averager-3.2 {a resistor width that the kit's snake does not draw} -body {
    averager::draw [dict replace $spec w 0.69]
} -returnCodes error -result {averager: averager: w is '0.69', not 0.35 um, the width of sky130_fd_pr__res_xhigh_po_0p35}

test averager-3.3 {a garbled length} -body {
    averager::draw [dict replace $spec l 500um]
} -returnCodes error -result {averager: averager: l is '500um', not a positive length in um}

test averager-3.4 {a MiM side under the kit's least side} -body {
    averager::draw [dict replace $spec side 1.5]
} -returnCodes error -result {averager: averager: side is '1.5', not a side from 2.0 to 30.0 um}

test averager-3.5 {nets without the body} -body {
    averager::draw [dict replace $spec nets {left OUTP right OUTN middle MID}]
} -returnCodes error -result {averager: averager: the nets have no body}

test averager-3.6 {nets that repeat a name} -body {
    averager::draw [dict replace $spec nets {left OUTP right OUTP middle MID body VSS}]
} -returnCodes error -result {averager: averager: the nets OUTP OUTP MID VSS repeat a name}

# DEVICE LINES
test averager-4.1 {the four devices as the schematic names them} -body {
    averager::instances $spec
} -result [list \
    "XRAP OUTP MID VSS sky130_fd_pr__res_xhigh_po_0p35 L=[dict get $ota averager_l]" \
    "XRAN OUTN MID VSS sky130_fd_pr__res_xhigh_po_0p35 L=[dict get $ota averager_l]" \
    "XCAP MID OUTP sky130_fd_pr__cap_mim_m3_1 W=[dict get $ota bypass_side] L=[dict get $ota bypass_side]" \
    "XCAN MID OUTN sky130_fd_pr__cap_mim_m3_1 W=[dict get $ota bypass_side] L=[dict get $ota bypass_side]"]

file delete -force [file join [temporaryDirectory] averager]
cleanupTests
