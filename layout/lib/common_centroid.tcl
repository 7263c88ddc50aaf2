source [file join [file dirname [info script]] placement.tcl]
source [file join [file dirname [info script]] description.tcl]

namespace eval common_centroid {
    namespace export check netlist rows
    variable devices {nfet_01v8 pfet_01v8}
}

# CHECK A CELL DESCRIPTION
# A cell is a dict: name, device (nfet_01v8 or pfet_01v8), w and l of one unit in um, rows, body (the
# net of the guard ring and the dummies), ports (in order), and devices, an ordered dict of device name to
# a dict of units, d, g and s. Optional keys: right lists the ports whose spines stand at the right, and
# order gives every port once in the order of the routing tracks, top first (default: port order); it
# may repeat the body net to add shield tracks.
# Returns the placement of the units.
proc common_centroid::check {cell} {
    variable devices
    description::check $cell {name device w l rows body ports devices} "common centroid"
    set name [dict get $cell name]
    if {[dict get $cell device] ni $devices} {
        error "common centroid: $name: device [dict get $cell device] is not one of $devices"
    }
    foreach key {w l} {
        set value [dict get $cell $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "common centroid: $name: $key is '$value', not a positive number"
        }
    }
    set ports [dict get $cell ports]
    set body [dict get $cell body]
    set used [list $body]
    set counts {}
    dict for {device terminals} [dict get $cell devices] {
        foreach key {units d g s} {
            if {![dict exists $terminals $key]} {
                error "common centroid: $name: device $device has no $key"
            }
        }
        foreach key {d g s} {
            set net [dict get $terminals $key]
            if {$net ni $ports} {
                error "common centroid: $name: net $net of device $device is not a port"
            }
            lappend used $net
        }
        lappend counts $device [dict get $terminals units]
    }
    if {[dict exists $cell right]} {
        foreach port [dict get $cell right] {
            if {$port ni $ports || $port eq $body} {
                error "common centroid: $name: $port is listed at the right but is not a port with a spine"
            }
        }
    }
    if {[dict exists $cell order]} {
        set order [dict get $cell order]
        set others [lsearch -all -inline -exact -not $order $body]
        if {[lsort -unique $order] ne [lsort $ports] || [llength $others] != [llength $ports] - 1} {
            error "common centroid: $name: the track order $order does not list each port once"
        }
    }
    foreach port $ports {
        if {$port ni $used} {
            error "common centroid: $name: port $port reaches no device"
        }
    }
    return [placement::common_centroid $counts [dict get $cell rows]]
}

# ROWS AS DRAWN
# Each row of the placement with a dummy added at both ends; a dummy or spare slot is "".
proc common_centroid::rows {placement} {
    set rows {}
    foreach slots [dict get $placement slots] {
        lappend rows [list "" {*}$slots ""]
    }
    return $rows
}

# SCHEMATIC NETLIST
# Writes the cell's own SPICE netlist from its description, never from the layout: one kit device
# instance for each unit, in the order drawn, and each dummy with drain, gate and source on the body.
proc common_centroid::netlist {cell path} {
    set placement [check $cell]
    set model sky130_fd_pr__[dict get $cell device]
    set size "w=[dict get $cell w] l=[dict get $cell l]"
    set body [dict get $cell body]

    set lines [list "* [dict get $cell name]: common-centroid array written by layout/lib/common_centroid.tcl" \
        ".subckt [dict get $cell name] [join [dict get $cell ports]]"]
    set count {}
    set dummies 0
    foreach slots [rows $placement] {
        foreach device $slots {
            if {$device eq ""} {
                lappend lines "XDUMMY$dummies $body $body $body $body $model $size"
                incr dummies
            } else {
                set terminals [dict get $cell devices $device]
                set index [expr {[dict exists $count $device] ? [dict get $count $device] : 0}]
                dict set count $device [expr {$index + 1}]
                lappend lines "X${device}_$index [dict get $terminals d] [dict get $terminals g]\
                    [dict get $terminals s] $body $model $size"
            }
        }
    }
    lappend lines ".ends"

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
