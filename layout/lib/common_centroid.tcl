source [file join [file dirname [info script]] placement.tcl]
source [file join [file dirname [info script]] description.tcl]

namespace eval common_centroid {
    namespace export check placements groups netlist instances rows
    variable devices {nfet_01v8 pfet_01v8}
}

# CHECK A CELL DESCRIPTION
# A cell is a dict: name, device (nfet_01v8 or pfet_01v8), body (the net of the guard ring and the
# dummies), ports (in order), and its matched devices in one of two forms. One group is given by w and l
# of one unit in um, rows, and devices, an ordered dict of device name to a dict of units, d, g and s.
# Several groups stacked top to bottom are given by groups, a list of dicts of name, w, l, rows and
# devices as above, each group with its own unit and its own centre. A group may give slots, its
# placement row by row (see placement::given), in place of rows, and the structure check reads its keys
# matched and mirror. Device names are unique across the groups. Optional keys: internal lists nets
# that join devices through a spine but are not ports; right lists the nets whose spines stand at the
# right; order gives every port and internal net once in the order of the routing tracks, top first
# (default: ports, then internal nets); it may repeat the body net to add shield tracks. orders, in place
# of order, gives several such orders that the rows take in turn.
# Returns the placement of the units of a description of one group.
proc common_centroid::check {cell} {
    set placements [placements $cell]
    if {[llength $placements] != 1} {
        error "common centroid: [dict get $cell name]: the description holds [llength $placements] groups,\
            which common_centroid::placements places one by one"
    }
    return [lindex $placements 0]
}

# GROUPS OF A DESCRIPTION
# The matched groups, top first, each a dict of name, w, l, rows and devices; a description of one group
# gives one group named after the cell.
proc common_centroid::groups {cell} {
    if {[dict exists $cell groups]} {
        return [dict get $cell groups]
    }
    return [list [dict create name [dict get $cell name] w [dict get $cell w] l [dict get $cell l] \
        rows [dict get $cell rows] devices [dict get $cell devices]]]
}

# CHECK AND PLACE
# Checks a description of one group or of several, and returns the placement of each group, top first.
proc common_centroid::placements {cell} {
    variable devices
    if {[dict exists $cell groups]} {
        description::check $cell {name device body ports groups} "common centroid"
    } else {
        description::check $cell {name device w l rows body ports devices} "common centroid"
    }
    set name [dict get $cell name]
    if {[dict get $cell device] ni $devices} {
        error "common centroid: $name: device [dict get $cell device] is not one of $devices"
    }
    set ports [dict get $cell ports]
    set body [dict get $cell body]
    set internal {}
    set known "a port"
    set listed "port"
    if {[dict exists $cell internal]} {
        set internal [dict get $cell internal]
        set known "a port or an internal net"
        set listed "port and internal net"
    }
    foreach net $internal {
        if {$net in $ports || [llength [lsearch -all -exact $internal $net]] > 1} {
            error "common centroid: $name: internal net $net is a port or is listed twice"
        }
    }
    set nets [concat $ports $internal]
    set groups [groups $cell]
    if {[llength $groups] == 0} {
        error "common centroid: $name: the description holds no group"
    }

    # GROUPS AND DEVICES
    set used [list $body]
    set named {}
    set requests {}
    foreach group $groups {
        if {[dict exists $cell groups]} {
            foreach key {name w l devices} {
                if {![dict exists $group $key]} {
                    error "common centroid: $name: a group has no $key"
                }
            }
            if {[dict exists $group rows] == [dict exists $group slots]} {
                error "common centroid: $name, group [dict get $group name]: a group has either rows or slots"
            }
            set where "$name, group [dict get $group name]"
        } else {
            set where $name
        }
        foreach key {w l} {
            set value [dict get $group $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "common centroid: $where: $key is '$value', not a positive number"
            }
        }
        set counts {}
        dict for {device terminals} [dict get $group devices] {
            if {$device in $named} {
                error "common centroid: $name: device $device is listed twice"
            }
            lappend named $device
            foreach key {units d g s} {
                if {![dict exists $terminals $key]} {
                    error "common centroid: $where: device $device has no $key"
                }
            }
            foreach key {d g s} {
                set net [dict get $terminals $key]
                if {$net ni $nets} {
                    error "common centroid: $where: net $net of device $device is not $known"
                }
                lappend used $net
            }
            lappend counts $device [dict get $terminals units]
        }
        if {[dict exists $group slots]} {
            lappend requests $counts [list slots [dict get $group slots]]
        } else {
            lappend requests $counts [list rows [dict get $group rows]]
        }
    }

    # SPINES AND TRACKS
    if {[dict exists $cell right]} {
        foreach net [dict get $cell right] {
            if {$net ni $nets || $net eq $body} {
                error "common centroid: $name: $net is listed at the right but is not $known with a spine"
            }
        }
    }
    if {[dict exists $cell order] && [dict exists $cell orders]} {
        error "common centroid: $name: the description gives both order and orders"
    }
    set orders [expr {[dict exists $cell orders] ? [dict get $cell orders] : {}}]
    if {[dict exists $cell order]} {
        set orders [list [dict get $cell order]]
    } elseif {[dict exists $cell orders] && [llength $orders] == 0} {
        error "common centroid: $name: the description gives no order in orders"
    }
    foreach order $orders {
        set others [lsearch -all -inline -exact -not $order $body]
        if {[lsort -unique $order] ne [lsort $nets] || [llength $others] != [llength $nets] - 1} {
            error "common centroid: $name: the track order $order does not list each $listed once"
        }
    }
    foreach net $nets {
        if {$net ni $used} {
            set kind [expr {$net in $ports ? "port" : "internal net"}]
            error "common centroid: $name: $kind $net reaches no device"
        }
    }
    set placements {}
    foreach {counts request} $requests {
        lassign $request kind value
        if {$kind eq "slots"} {
            lappend placements [placement::given $value $counts]
        } else {
            lappend placements [placement::common_centroid $counts $value]
        }
    }
    return $placements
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
    set dummies 0
    set instances [instances $cell dummies]
    set lines [list "* [dict get $cell name]: common-centroid array written by layout/lib/common_centroid.tcl" \
        ".subckt [dict get $cell name] [join [dict get $cell ports]]" {*}$instances ".ends"]

    return [description::write_netlist $path $lines]
}

# INSTANCES
# The netlist lines of every group, top first, each unit and dummy at its group's size. counter names the
# caller's count of dummies, so that several arrays in one subcircuit number their dummies apart.
proc common_centroid::instances {cell counter} {
    upvar 1 $counter dummies
    set placements [placements $cell]
    set model sky130_fd_pr__[dict get $cell device]
    set body [dict get $cell body]
    set lines {}
    set count {}
    foreach group [groups $cell] placement $placements {
        set size "w=[dict get $group w] l=[dict get $group l]"
        foreach slots [rows $placement] {
            foreach device $slots {
                if {$device eq ""} {
                    lappend lines "XDUMMY$dummies $body $body $body $body $model $size"
                    incr dummies
                } else {
                    set terminals [dict get $group devices $device]
                    set index [expr {[dict exists $count $device] ? [dict get $count $device] : 0}]
                    dict set count $device [expr {$index + 1}]
                    lappend lines "X${device}_$index [dict get $terminals d] [dict get $terminals g]\
                        [dict get $terminals s] $body $model $size"
                }
            }
        }
    }
    return $lines
}
