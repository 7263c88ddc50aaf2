source [file join [file dirname [info script]] array.tcl]
source [file join [file dirname [info script]] averager.tcl]

namespace eval assembly {
    namespace export check blocks netlist draw
    # Tiers stand 2 um apart and the two blocks of a tier too, more than the 1.27 um between n-wells of
    # different nets (nwell.2a).
    variable tier_gap 2.0
    variable block_gap 2.0
    # Space between the widest block and the nearest bus, and between the top tier and the first metal4
    # line that joins a net's two buses.
    variable channel_margin 1.0
    # Metal3 buses 0.40 um wide hold a via3 with its enclosure in one direction (via3.5), and run on
    # 0.3 um past their last vias (met3.4) and for at least 1 um (met3.6).
    variable bus_width 0.40
    variable bus_pitch 0.80
    variable bus_end 0.30
    variable bus_length 1.00
    # Metal4 lines across the cell, 0.40 um wide.
    variable cross_width 0.40
    variable cross_pitch 0.80
    # Metal4 beyond a via3 as Magic draws it, which holds metal3's enclosure but 5 nm less than
    # metal4's (met4.3).
    variable via3_margin 0.005
}

# CHECK A CELL DESCRIPTION
# A cell is a dict: name, ports (in order), tiers and buses. tiers lists the tiers from the top, each a
# list of one block, which stands on the cell's vertical axis, or of two blocks, the left one first,
# which stand either side of it. A block is a dict of kind and what that kind needs: kind array holds
# description, a common-centroid description with groups, and may list body_exits, the sides on which
# its ring's body net leaves it; kind averager holds spec, as averager::draw reads it. buses gives the
# left and right buses, each a list of nets nearest the blocks first. A net of a block leaves the block
# toward its bus when its spine, or its exit, stands on a side with a bus of that net; other nets stay
# inside the block. Every port has a bus. bus_pitch, where given, spaces the buses wider than the least
# pitch, and bus_widths gives the nets whose buses are wider than the least, such as the supplies, with
# their widths; the space between two buses stays the pitch less the least width.
# An array block alone in its tier may set under_buses to 1. The channels then stand off the other blocks
# alone, and the buses pass over the block where it is wider than they are, so that a long and low row
# costs the cell no width. Only an array may, since it draws no metal3 and each of its exits runs to its
# bus along a track of its own net, and only alone, since the exits of a block beside it would cross its
# tracks.
proc assembly::check {cell} {
    variable bus_pitch
    variable bus_width
    foreach key {name ports tiers buses} {
        if {![dict exists $cell $key]} {
            error "assembly: the cell description has no $key"
        }
    }
    set name [dict get $cell name]
    foreach side {left right} {
        if {![dict exists $cell buses $side]} {
            error "assembly: $name: the buses name no $side side"
        }
        set nets [dict get $cell buses $side]
        if {[llength [lsort -unique $nets]] != [llength $nets]} {
            error "assembly: $name: the $side buses $nets repeat a net"
        }
    }
    set buses [concat [dict get $cell buses left] [dict get $cell buses right]]
    foreach port [dict get $cell ports] {
        if {$port ni $buses} {
            error "assembly: $name: port $port has no bus"
        }
    }
    if {[dict exists $cell bus_pitch]} {
        set pitch [dict get $cell bus_pitch]
        if {![string is double -strict $pitch] || $pitch < $bus_pitch} {
            error "assembly: $name: bus_pitch is '$pitch', not a number of at least $bus_pitch um"
        }
    }
    if {[dict exists $cell bus_widths]} {
        dict for {net width} [dict get $cell bus_widths] {
            if {$net ni $buses || ![string is double -strict $width] || $width < $bus_width} {
                error "assembly: $name: bus width '$width' of $net is not a bus's width of at least $bus_width um"
            }
        }
    }
    if {[llength [dict get $cell tiers]] == 0} {
        error "assembly: $name: the description holds no tier"
    }
    foreach tier [dict get $cell tiers] {
        if {[llength $tier] < 1 || [llength $tier] > 2} {
            error "assembly: $name: a tier holds one block or two, not [llength $tier]"
        }
        foreach block $tier {
            if {![dict exists $block kind]} {
                error "assembly: $name: a block has no kind"
            }
            switch -- [dict get $block kind] {
                array {
                    if {![dict exists $block description]} {
                        error "assembly: $name: an array block has no description"
                    }
                    common_centroid::placements [dict get $block description]
                    if {[dict exists $block body_exits]} {
                        foreach side [dict get $block body_exits] {
                            if {$side ni {left right}} {
                                error "assembly: $name: body exit side '$side' is neither left nor right"
                            }
                        }
                    }
                }
                averager {
                    if {![dict exists $block spec]} {
                        error "assembly: $name: an averager block has no spec"
                    }
                    averager::check [dict get $block spec]
                }
                default {
                    error "assembly: $name: block kind '[dict get $block kind]' is neither array nor averager"
                }
            }
            if {[dict exists $block under_buses]} {
                set under [dict get $block under_buses]
                if {$under ni {0 1}} {
                    error "assembly: $name: under_buses is '$under', not 0 or 1"
                }
                if {$under && [dict get $block kind] ne "array"} {
                    error "assembly: $name: a block of kind [dict get $block kind] stands under the buses,\
                        which only an array may"
                }
                if {$under && [llength $tier] > 1} {
                    error "assembly: $name: a block under the buses stands beside another in its tier"
                }
            }
        }
    }
}

# BLOCKS OF A CELL
# Every block's description for the structure check, top first: the common-centroid description of an
# array and the averager's description of its capacitors.
proc assembly::blocks {cell} {
    check $cell
    set blocks {}
    foreach tier [dict get $cell tiers] {
        foreach block $tier {
            if {[dict get $block kind] eq "array"} {
                lappend blocks [dict get $block description]
            } else {
                lappend blocks [averager::describe [dict get $block spec]]
            }
        }
    }
    return $blocks
}

# SCHEMATIC NETLIST
# Writes the cell's own SPICE netlist from its description, never from the layout: one flat subcircuit
# with a kit device for each unit and each dummy of every array, and the averager's devices.
proc assembly::netlist {cell path} {
    check $cell
    set name [dict get $cell name]
    set lines [list "* $name: blocks written by layout/lib/assembly.tcl" ".subckt $name [join [dict get $cell ports]]"]
    set dummies 0
    foreach tier [dict get $cell tiers] {
        foreach block $tier {
            if {[dict get $block kind] eq "array"} {
                lappend lines {*}[common_centroid::instances [dict get $block description] dummies]
            } else {
                lappend lines {*}[averager::instances [dict get $block spec]]
            }
        }
    }
    lappend lines ".ends"
    return [description::write_netlist $path $lines]
}

# EXITS OF AN ARRAY
# Where each net of the array may leave it: from its spine along any of its tracks, of which heights
# lists the centres, lowest first. The body net, which carries the block's supply current, leaves it from
# the ring's side strip along every body track, on each side the block lists.
proc assembly::array_exits {block drawn} {
    set description [dict get $block description]
    set body [dict get $description body]
    set exits {}
    set left_array [lindex [dict get $drawn array] 0]
    dict for {net x} [dict get $drawn spines] {
        set heights [draw::centres [dict get $drawn tracks] 2 $net]
        set side [expr {$x < $left_array ? "left" : "right"}]
        lappend exits [dict create net $net side $side x $x y [lindex $heights end] heights $heights \
            layer metal2 width $array_layout::track_width]
    }
    set sides [expr {[dict exists $block body_exits] ? [dict get $block body_exits] : {}}]
    foreach side $sides {
        lassign [dict get $drawn strips $side] x0 y0 x1 y1
        foreach y [draw::centres [dict get $drawn tracks] 2 $body] {
            lappend exits [dict create net $body side $side x [expr {($x0 + $x1) / 2.0}] y $y \
                layer metal2 width $array_layout::track_width]
        }
    }
    return $exits
}

# HEIGHTS OF THE EXITS
# Each exit that offers several heights takes the one nearest the middle of the other blocks' exits of
# its net on its side, so that the bus runs no farther than it must; an exit of a net that no other
# block has on that side keeps its own height. Heights are in the cell's coordinates. Returns the
# placed blocks with the height chosen in each exit.
proc assembly::heights {placed} {
    set offers [dict create]
    foreach result $placed index [lsearch -all $placed *] {
        foreach exit [dict get $result exits] {
            set dy [dict get $result dy]
            set heights [expr {[dict exists $exit heights] ? [dict get $exit heights] : [list [dict get $exit y]]}]
            set low [expr {[lindex $heights 0] + $dy}]
            set high [expr {[lindex $heights end] + $dy}]
            dict lappend offers [dict get $exit side],[dict get $exit net] [list $index [expr {($low + $high) / 2.0}]]
        }
    }
    set result {}
    foreach block $placed index [lsearch -all $placed *] {
        set dy [dict get $block dy]
        set exits {}
        foreach exit [dict get $block exits] {
            set others [lmap offer [dict get $offers [dict get $exit side],[dict get $exit net]] {
                expr {[lindex $offer 0] == $index ? [continue] : [lindex $offer 1]}
            }]
            if {[llength $others] && [dict exists $exit heights]} {
                set target [expr {[tcl::mathop::+ {*}$others] / double([llength $others]) - $dy}]
                set best [lindex [dict get $exit heights] end]
                foreach height [dict get $exit heights] {
                    if {abs($height - $target) < abs($best - $target)} {
                        set best $height
                    }
                }
                dict set exit y $best
            }
            lappend exits $exit
        }
        dict set block exits $exits
        lappend result $block
    }
    return $result
}

# DRAW THE CELL
# Draws each block as a subcell, stacks the tiers from the top with every block centred on the axis at
# x = 0 or set either side of it, and joins the blocks through vertical metal3 buses in a channel at each
# side. Each exit of a block runs straight out on its own metal to its bus and meets it through a via2
# or a via3. The buses of the two sides stand as mirror images, nearest the blocks first. A net with a
# bus on each side has a metal4 line across the top of the cell that joins the two. Ports are labelled
# on a metal3 bus, the left one where a net has two, and other nets on their buses are labelled too.
proc assembly::draw {cell} {
    variable tier_gap
    variable block_gap
    variable channel_margin
    variable bus_width
    variable bus_pitch
    variable bus_end
    variable bus_length
    variable cross_width
    variable cross_pitch
    check $cell
    set name [dict get $cell name]
    set ports [dict get $cell ports]

    # BLOCKS
    set placed {}
    set top 0.0
    foreach tier [dict get $cell tiers] {
        set drawn {}
        foreach block $tier {
            if {[dict get $block kind] eq "array"} {
                set result [array_layout::draw [dict get $block description]]
                select top cell
                dict set result box [box values]
                dict set result name [dict get $block description name]
                lassign [dict get $result array] array_left array_right
                dict set result axis [expr {($array_left + $array_right) / 2.0}]
                dict set result exits [array_exits $block $result]
            } else {
                set result [averager::draw [dict get $block spec]]
                dict set result axis 0.0
            }
            dict set result under_buses [expr {[dict exists $block under_buses] && [dict get $block under_buses]}]
            lappend drawn $result
        }

        # PLACE THE TIER
        load $name
        set tier_top $top
        foreach result $drawn index [lsearch -all $drawn *] {
            lassign [dict get $result box] x0 y0 x1 y1
            if {[llength $drawn] == 1} {
                set dx [expr {-[dict get $result axis]}]
            } elseif {$index == 0} {
                set dx [expr {-$block_gap / 2.0 - $x1}]
            } else {
                set dx [expr {$block_gap / 2.0 - $x0}]
            }
            set dx [draw::grid $dx]
            set dy [draw::grid [expr {$tier_top - $y1}]]
            getcell [dict get $result name] child 0 0 parent $dx $dy
            dict set result dx $dx
            dict set result dy $dy
            lappend placed $result
            set top [expr {min($top, $y0 + $dy)}]
        }
        set top [expr {$top - $tier_gap}]
    }

    # CHANNELS
    set reach 0.0
    foreach result $placed {
        if {[dict get $result under_buses]} {
            continue
        }
        lassign [dict get $result box] x0 y0 x1 y1
        set reach [expr {max($reach, abs($x0 + [dict get $result dx]), abs($x1 + [dict get $result dx]))}]
    }
    if {[dict exists $cell bus_pitch]} {
        set bus_pitch [dict get $cell bus_pitch]
    }
    set widths [expr {[dict exists $cell bus_widths] ? [dict get $cell bus_widths] : {}}]
    set bus_x [dict create]
    foreach side {left right} sign {-1 1} {
        set edge [expr {$reach + $channel_margin}]
        foreach net [dict get $cell buses $side] {
            set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : $bus_width}]
            dict set bus_x $side $net [expr {$sign * ($edge + $width / 2.0)}]
            set edge [expr {$edge + $width + $bus_pitch - $bus_width}]
        }
    }

    # STUBS
    # spans holds, for each bus, the heights of its vias.
    set placed [heights $placed]
    set spans [dict create]
    foreach result $placed {
        foreach exit [dict get $result exits] {
            set net [dict get $exit net]
            set side [dict get $exit side]
            if {![dict exists $bus_x $side $net]} {
                continue
            }
            set x [expr {[dict get $exit x] + [dict get $result dx]}]
            set y [expr {[dict get $exit y] + [dict get $result dy]}]
            set bus [dict get $bus_x $side $net]
            stub [dict get $exit layer] [dict get $exit width] $x $bus $y
            dict lappend spans $side,$net $y
        }
    }

    # CROSS LINES
    set crossing {}
    foreach net [dict get $cell buses left] {
        if {$net in [dict get $cell buses right]} {
            lappend crossing $net
        }
    }
    set summit [expr {0.0 + $channel_margin + $cross_width / 2.0}]
    foreach net $crossing index [lsearch -all $crossing *] {
        set y [expr {$summit + $index * $cross_pitch}]
        set left [dict get $bus_x left $net]
        set right [dict get $bus_x right $net]
        set half [expr {$cross_width / 2.0}]
        draw::rect metal4 [expr {$left - $half}] [expr {$y - $half}] [expr {$right + $half}] [expr {$y + $half}]
        draw::contact via3 $left $y
        draw::contact via3 $right $y
        dict lappend spans left,$net $y
        dict lappend spans right,$net $y
    }

    # BUSES
    set labels [dict create]
    foreach side {left right} {
        foreach net [dict get $cell buses $side] {
            set half [expr {([dict exists $widths $net] ? [dict get $widths $net] : $bus_width) / 2.0}]
            if {![dict exists $spans $side,$net]} {
                error "assembly: $name: the $side bus of $net meets no block"
            }
            set heights [lsort -real [dict get $spans $side,$net]]
            set x [dict get $bus_x $side $net]
            set low [expr {[lindex $heights 0] - $bus_end}]
            set high [expr {max([lindex $heights end] + $bus_end, $low + $bus_length)}]
            set box [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
            draw::rect metal3 {*}$box
            if {![dict exists $labels $net]} {
                dict set labels $net $box
            }
        }
    }

    # LABELS
    # Ports are labelled in the cell's port order, which Magic keeps as the order of its ports.
    foreach port $ports {
        draw::label $port metal3 {*}[dict get $labels $port]
    }
    dict for {net box} $labels {
        if {$net ni $ports} {
            box values {*}[lmap value $box {draw::grid $value}]
            magic::label $net c metal3
        }
    }
    return [dict create blocks $placed buses $bus_x]
}

# STUB TO A BUS
# A wire on the exit's metal and width from the exit to the bus, and the via up to metal3 there on a pad
# of the exit's metal that encloses it.
proc assembly::stub {layer width x bus y} {
    variable via3_margin
    if {$layer ni {metal2 metal4}} {
        error "assembly: an exit on $layer is on neither metal2 nor metal4"
    }
    set half [expr {$width / 2.0}]
    draw::rect $layer [expr {min($x, $bus)}] [expr {$y - $half}] [expr {max($x, $bus)}] [expr {$y + $half}]
    if {$layer eq "metal2"} {
        draw::via2_pad $bus $y
    } else {
        set pad [expr {[dict get $draw::contacts via3] / 2.0 + $via3_margin}]
        draw::rect metal4 [expr {$bus - $pad}] [expr {$y - $pad}] [expr {$bus + $pad}] [expr {$y + $pad}]
        draw::contact via3 $bus $y
    }
}
