source [file join [file dirname [file normalize [info script]]] common.tcl]

set made [file join $project build netlist reference_mirror.spice]
set sizes_file [file join $project sizing sizes.tcl]

# THE CELL'S DEVICES
# Each device as name, kind, size prefix in the group mirror, unit count, drain, gate and source.
set devices {
    MN_IN    n {}       ir_units        XIN        IREF VSS
    MN_IR    n {}       ir_units        XIR        IREF VSS
    MN_NIR   n {}       nir_units       XNIR       IREF VSS
    MN_FEED  n {}       ir_units        XFEED      IREF VSS
    MN_BIAS  n {}       bias_feed_units VCP        IREF VSS
    MNC_IN   n cascode_ ir_units        IREF       VCN  XIN
    MNC_IR   n cascode_ ir_units        SINK_IR    VCN  XIR
    MNC_NIR  n cascode_ nir_units       SINK_NIR   VCN  XNIR
    MNC_FEED n cascode_ ir_units        VGP        VCN  XFEED
    MNB      n bias_    bias_units      VCN        VCN  VSS
    MP_IN    p {}       ir_units        XPIN       VGP  VDD
    MP_IR    p {}       ir_units        SOURCE_IR  VGP  VDD
    MP_NIR   p {}       nir_units       XPNIR      VGP  VDD
    MPC_IN   p cascode_ ir_units        VGP        VCP  XPIN
    MPC_NIR  p cascode_ nir_units       SOURCE_NIR VCP  XPNIR
    MPB      p bias_    bias_units      VCP        VCP  VDD
    MP_BN    p bias_    bias_feed_units VCN        VCP  VDD
}

# One line "drain gate source body model w l" for every unit that the table and a sizes file give.
proc expected_units {sizes_path} {
    set mirror [sizes::require [sizes::read $sizes_path] mirror \
        {w l cascode_w cascode_l bias_w bias_l} {ir_units nir_units bias_units bias_feed_units} {n_device p_device}]
    set lines {}
    foreach {name kind size count drain gate source} $::devices {
        set model sky130_fd_pr__[dict get $mirror ${kind}_device]
        set body [expr {$kind eq "n" ? "VSS" : "VDD"}]
        set w [expr {double([dict get $mirror ${size}w])}]
        set l [expr {double([dict get $mirror ${size}l])}]
        for {set unit 0} {$unit < [dict get $mirror $count]} {incr unit} {
            lappend lines [list $drain $gate $source $body $model $w $l]
        }
    }
    return $lines
}

# The lines of a netlist with continuation lines joined, without comments and blank lines.
proc spice_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    return [lsearch -all -inline -not -regexp [split $text \n] {^\s*(\*|$)}]
}

# The element lines of a netlist as "drain gate source body model w l", without instance names.
proc netlist_units {path} {
    set units {}
    foreach line [lsearch -all -inline -not -regexp [spice_lines $path] {^\s*\.}] {
        if {![regexp {\mW=(\S+)} $line -> w] || ![regexp {\mL=(\S+)} $line -> l]} {
            error "no W or L in: $line"
        }
        lappend units [list {*}[lrange $line 1 5] [expr {double($w)}] [expr {double($l)}]]
    }
    return $units
}

# The lines whose counts differ between two lists.
proc differences {got expected} {
    set counts [dict create]
    foreach line $got {
        dict incr counts $line
    }
    foreach line $expected {
        dict incr counts $line -1
    }
    return [lsort [dict keys [dict filter $counts script {line count} {expr {$count != 0}}]]]
}

# Netlists a schematic with xschem as the Makefile does, into a scratch folder, and returns the path.
proc xschem_netlist {name settings} {
    set folder [file join [temporaryDirectory] xschem_$name]
    file delete -force $folder
    file mkdir [file join $folder .xschem]
    exec env HOME=$folder xschem -n -s -q -x -r --rcfile [file join $::project xschem xschemrc] \
        --tcl "set undo_type memory; $settings" -o $folder -N $name.spice \
        [file join $::project xschem $name.sch] </dev/null 2>@1
    return [file join $folder $name.spice]
}

# THE NETLIST THAT MAKE WRITES
test schematic-1.1 {the subcircuit lists the ports in order and ends} -body {
    set lines [spice_lines $made]
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt reference_mirror IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD VSS} .ends}

test schematic-1.2 {every unit of the table is a line with its nets and the size of the sizes source} -body {
    differences [netlist_units $made] [expected_units $sizes_file]
} -result {}

test schematic-1.3 {every element is a kit transistor with no multiplier} -body {
    set elements [lsearch -all -inline -not -regexp [spice_lines $made] {^\s*\.}]
    list [lsort -unique [lmap line $elements {lindex $line 5}]] \
        [lsort -unique [regexp -all -inline {\m(?:m|mult)=\S+} [join $elements \n]]]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {m=1 mult=1}}

# OTHER SIZES FILES
test schematic-2.1 {a wider mirror unit in the sizes file widens the netlist's mirror units} -body {
    set wide [file join $cases sizes_mirror_wide.tcl]
    set path [xschem_netlist reference_mirror "set top_is_subckt 1; set sizes_path $wide"]
    set units [netlist_units $path]
    list [differences $units [expected_units $wide]] \
        [lsort -unique [lmap unit [lsearch -all -inline -index 1 $units IREF] {lindex $unit 5}]]
} -result {{} 4.0}

test schematic-2.2 {a missing sizes file fails netlisting and leaves no netlist} -body {
    set missing [file join $cases no_such_sizes.tcl]
    set failed [catch {xschem_netlist reference_mirror "set top_is_subckt 1; set sizes_path $missing"} message]
    list $failed [string match "*there is no sizes file $missing*" $message] \
        [file exists [file join [temporaryDirectory] xschem_reference_mirror reference_mirror.spice]]
} -result {1 1 0}

# THE BENCH
test schematic-3.1 {the bench instantiates the cell without its subcircuit and ends with .end} -body {
    set lines [spice_lines [xschem_netlist reference_mirror_bench {}]]
    list [lsearch -all -inline -regexp $lines {^\s*\.subckt}] [lsearch -inline $lines XDUT*] [lindex $lines end]
} -result {{} {XDUT IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD_DUT 0 reference_mirror} .end}

file delete -force [file join [temporaryDirectory] xschem_reference_mirror] \
    [file join [temporaryDirectory] xschem_reference_mirror_bench]
cleanupTests
