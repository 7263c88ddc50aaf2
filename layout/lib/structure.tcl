namespace eval structure {
    namespace export read_mag read_ext merge components reached units groups centroids rows columns line \
        off_line row_ends ring guard_rings sizes check
    # Layers of the .mag file that make up a device's region, a tap and the metal1 of a ring.
    variable channels {nmos pmos nmoslvt pmoslvt pmoshvt mvnmos mvpmos mimcap mimcapcontact mimcap2 mimcap2contact}
    # Layers of the .mag file that make up the body of a poly resistor, which holds a resistor's record.
    variable resistors {xpolyres ppolyres}
    variable taps {psubdiff psubdiffcont nsubdiff nsubdiffcont}
    variable metal1 {metal1 viali via1}
    # Centres in half units of the 0.005 um grid and sizes in whole units; a centroid may lie one grid
    # step off the centre.
    variable micron_per_half_unit 0.0025
    variable micron_per_unit 0.005
    variable step 2
    # Record kinds of the .ext file that the check reads past.
    variable records {timestamp version tech style scale resistclasses parameters port node substrate equiv
        cap subcap merge killnode attr resist distance}
}

# READ A FLAT .MAG FILE
# Returns a dict of layer name to a list of rectangles {x0 y0 x1 y1} in internal units. A subcell, a line
# of an unknown kind or a file without its header or end fails, so that no geometry is left unread.
proc structure::read_mag {path} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "magic"} {
        error "structure: $path is not a .mag file: it does not begin with 'magic'"
    }
    set layers [dict create]
    set layer ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set words [split [string trim $line]]
        switch -glob -- [lindex $words 0] {
            magic - tech - magscale - timestamp - port - rlabel - flabel - string - checkpaint {}
            << {
                if {![regexp {^<< (\S+) >>$} $line -> layer]} {
                    error "structure: $path:$number: unreadable section line '$line'"
                }
                if {$layer eq "end"} {
                    set ended 1
                    break
                }
            }
            rect {
                lassign [lrange $words 1 end] x0 y0 x1 y1
                if {[llength $words] != 5 || ![string is integer -strict $x0] || ![string is integer -strict $y0]
                    || ![string is integer -strict $x1] || ![string is integer -strict $y1]
                    || $x1 <= $x0 || $y1 <= $y0} {
                    error "structure: $path:$number: unreadable rectangle '$line'"
                }
                if {$layer eq "" || $layer eq "labels"} {
                    error "structure: $path:$number: a rectangle outside a layer section"
                }
                dict lappend layers $layer [list $x0 $y0 $x1 $y1]
            }
            use {
                error "structure: $path:$number: the layout holds a subcell; the check reads flat layouts only"
            }
            default {
                error "structure: $path:$number: unreadable line '$line'"
            }
        }
    }
    if {!$ended} {
        error "structure: $path has no '<< end >>' line"
    }
    return $layers
}

# READ A .EXT FILE
# Returns the list of device records, each a dict of kind (mos, mim or res), model, the point of the
# record, its w and l in internal units ("" where the record has none) and its terminal nets: g, s and d
# of a transistor, top and bottom of a capacitor, and r, a and b of a resistor, whose record names the
# node of its body first and then its two ends. A w or l that is not a whole number above zero, or that
# the record gives twice, fails.
proc structure::read_ext {path} {
    variable records
    set devices {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count == 0} {
            error "structure: $path:$number: unreadable line '$line'"
        }
        set keyword [lindex $line 0]
        if {$keyword in $records} {
            continue
        }
        if {$keyword eq "use"} {
            error "structure: $path:$number: the records name a subcell; the check reads flat layouts only"
        }
        if {$keyword ne "device"} {
            error "structure: $path:$number: unreadable line '$line'"
        }
        lassign $line - kind model x0 y0 x1 y1
        if {![string is integer -strict $x0] || ![string is integer -strict $y0]} {
            error "structure: $path:$number: device record without its position: '$line'"
        }
        set rest [lrange $line 7 end]
        set sizes [dict create]
        while {[llength $rest] && [regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} [lindex $rest 0] -> key value]} {
            if {$key in {w l}} {
                if {[dict exists $sizes $key] || ![regexp {^[1-9][0-9]*$} $value]} {
                    error "structure: $path:$number: unreadable size '$key=$value' in '$line'"
                }
                dict set sizes $key $value
            }
            set rest [lrange $rest 1 end]
        }
        # The substrate comes first, then each terminal as net, length and attributes. A net that only
        # a subcell labels is named through the subcell's instance, as "reference_mirror_n_0.XIN", so
        # the path is dropped and the description's name is left.
        set terminals {}
        foreach {net length attributes} [lrange $rest 1 end] {
            if {$attributes eq "" || ![string is integer -strict $length]} {
                error "structure: $path:$number: unreadable terminal list in '$line'"
            }
            lappend terminals [regsub {^.*[./]} $net ""]
        }
        switch -- $kind {
            msubckt - mosfet {
                if {[llength $terminals] != 3} {
                    error "structure: $path:$number: a transistor needs gate, source and drain: '$line'"
                }
                lassign $terminals g s d
                set nets [dict create g $g s $s d $d]
                set type mos
            }
            csubckt {
                if {[llength $terminals] != 2} {
                    error "structure: $path:$number: a capacitor needs two plates: '$line'"
                }
                lassign $terminals top bottom
                set nets [dict create top $top bottom $bottom]
                set type mim
            }
            rsubckt {
                if {[llength $terminals] != 3} {
                    error "structure: $path:$number: a resistor needs its body and two ends: '$line'"
                }
                lassign $terminals r a b
                set nets [dict create r $r a $a b $b]
                set type res
            }
            default {
                error "structure: $path:$number: device kind '$kind' is neither a transistor, a capacitor nor\
                    a resistor"
            }
        }
        set w [expr {[dict exists $sizes w] ? [dict get $sizes w] : ""}]
        set l [expr {[dict exists $sizes l] ? [dict get $sizes l] : ""}]
        lappend devices [dict create kind $type model $model x $x0 y $y0 w $w l $l nets $nets]
    }
    return $devices
}

proc structure::read_lines {path} {
    if {![file isfile $path]} {
        error "structure: there is no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "structure: $path is empty"
    }
    return [split $text \n]
}

# MERGE RECTANGLES
# Joins rectangles that share a band and touch along it, first across and then down, so that a strip
# of contacts read from GDS becomes one rectangle again. The union is unchanged.
proc structure::merge {rectangles} {
    set result $rectangles
    while 1 {
        set count [llength $result]
        set result [merge_along [merge_along $result 0] 1]
        if {[llength $result] == $count} {
            return $result
        }
    }
}

proc structure::merge_along {rectangles axis} {
    # axis 0 joins along x within a band of equal y0 and y1; axis 1 joins along y.
    set bands [dict create]
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        if {$axis == 0} {
            dict lappend bands "$y0 $y1" [list $x0 $x1]
        } else {
            dict lappend bands "$x0 $x1" [list $y0 $y1]
        }
    }
    set result {}
    dict for {band spans} $bands {
        lassign $band b0 b1
        set spans [lsort -integer -index 0 $spans]
        lassign [lindex $spans 0] start end
        foreach span [lrange $spans 1 end] {
            lassign $span s0 s1
            if {$s0 <= $end} {
                set end [expr {max($end, $s1)}]
            } else {
                lappend result [oriented $axis $start $end $b0 $b1]
                set start $s0
                set end $s1
            }
        }
        lappend result [oriented $axis $start $end $b0 $b1]
    }
    return $result
}

proc structure::oriented {axis start end b0 b1} {
    if {$axis == 0} {
        return [list $start $b0 $end $b1]
    }
    return [list $b0 $start $b1 $end]
}

# CONNECTED COMPONENTS
# Rectangles that overlap or share an edge of some length belong to one component; a touch at a corner
# does not join them, as in Magic. Returns a list of components, each a list of rectangles.
proc structure::components {rectangles} {
    set count [llength $rectangles]
    set owner {}
    for {set i 0} {$i < $count} {incr i} {
        lappend owner $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rectangles $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rectangles $j] bx0 by0 bx1 by1
            set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set down [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$across >= 0 && $down >= 0 && $across + $down > 0} {
                set a [root $owner $i]
                set b [root $owner $j]
                if {$a != $b} {
                    lset owner $b $a
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root $owner $i] [lindex $rectangles $i]
    }
    return [dict values $groups]
}

proc structure::root {owner i} {
    while {[lindex $owner $i] != $i} {
        set i [lindex $owner $i]
    }
    return $i
}

proc structure::bounds {rectangles} {
    lassign [lindex $rectangles 0] x0 y0 x1 y1
    foreach rectangle $rectangles {
        lassign $rectangle a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc structure::inside {inner outer} {
    lassign $inner a0 b0 a1 b1
    lassign $outer x0 y0 x1 y1
    return [expr {$a0 > $x0 && $b0 > $y0 && $a1 < $x1 && $b1 < $y1}]
}

# FLOOD FILL
# Fills from outside the bounds of the wall rectangles over every place that no wall covers, on a grid
# cut at every edge, so that a gap of one grid step lets the fill through. Returns the indices of the
# regions that the fill reaches.
proc structure::reached {wall regions} {
    lassign [bounds $wall] x0 y0 x1 y1
    set frame [list [expr {$x0 - 1}] [expr {$y0 - 1}] [expr {$x1 + 1}] [expr {$y1 + 1}]]
    set xs {}
    set ys {}
    foreach rectangle [concat [list $frame] $wall $regions] {
        lassign $rectangle a0 b0 a1 b1
        lappend xs $a0 $a1
        lappend ys $b0 $b1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set blocked [dict create]
    foreach rectangle $wall {
        lassign [cells $rectangle $xs $ys] i0 j0 i1 j1
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                dict set blocked $i,$j 1
            }
        }
    }

    set seen [dict create 0,0 1]
    set queue [list {0 0}]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows
                    || [dict exists $seen $a,$b] || [dict exists $blocked $a,$b]} {
                    continue
                }
                dict set seen $a,$b 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }

    set result {}
    set index 0
    foreach region $regions {
        lassign [cells $region $xs $ys] i0 j0 i1 j1
        set hit 0
        for {set i $i0} {$i < $i1 && !$hit} {incr i} {
            for {set j $j0} {$j < $j1 && !$hit} {incr j} {
                set hit [dict exists $seen $i,$j]
            }
        }
        if {$hit} {
            lappend result $index
        }
        incr index
    }
    return $result
}

proc structure::cells {rectangle xs ys} {
    lassign $rectangle x0 y0 x1 y1
    return [list [lsearch -sorted -integer $xs $x0] [lsearch -sorted -integer $ys $y0] \
        [lsearch -sorted -integer $xs $x1] [lsearch -sorted -integer $ys $y1]]
}

proc structure::clip {rectangles within} {
    set result {}
    foreach rectangle $rectangles {
        lassign $rectangle a0 b0 a1 b1
        foreach area $within {
            lassign $area x0 y0 x1 y1
            set c0 [expr {max($a0, $x0)}]
            set d0 [expr {max($b0, $y0)}]
            set c1 [expr {min($a1, $x1)}]
            set d1 [expr {min($b1, $y1)}]
            if {$c1 > $c0 && $d1 > $d0} {
                lappend result [list $c0 $d0 $c1 $d1]
            }
        }
    }
    return $result
}

proc structure::layers {layout names} {
    set result {}
    foreach name $names {
        if {[dict exists $layout $name]} {
            lappend result {*}[dict get $layout $name]
        }
    }
    return $result
}

# UNITS OF THE LAYOUT
# Each device record with its region, the bounds of the device layers that hold its point, the
# region's centre in half units, and the record's w and l. A unit with every terminal on one of the
# body nets is a dummy. The region of a resistor is its body on the resistor layers; a resistor is never
# a dummy.
proc structure::units {layout devices bodies} {
    variable channels
    variable resistors
    foreach {kind names} [list device $channels res $resistors] {
        set regions($kind) {}
        foreach component [components [merge [layers $layout $names]]] {
            lappend regions($kind) [bounds $component]
        }
    }
    set units {}
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        set kind [dict get $device kind]
        set found {}
        foreach region $regions([expr {$kind eq "res" ? "res" : "device"}]) {
            lassign $region x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                set found $region
                break
            }
        }
        if {$found eq "" && $kind eq "res"} {
            error "structure: the resistor record at $x $y lies on no resistor layer of the layout"
        }
        if {$found eq ""} {
            error "structure: the device record at $x $y lies on no device layer of the layout"
        }
        lassign $found x0 y0 x1 y1
        set nets [dict get $device nets]
        set on [lsort -unique [dict values $nets]]
        set dummy [expr {$kind ne "res" && [llength $on] == 1 && $on in $bodies}]
        lappend units [dict create kind $kind region $found \
            x [expr {$x0 + $x1}] y [expr {$y0 + $y1}] w [dict get $device w] l [dict get $device l] \
            nets $nets dummy $dummy signature [signature $kind $nets]]
    }
    return $units
}

# SIGNATURE OF A UNIT
# The terminal nets that tell devices apart: gate and the unordered source and drain of a transistor,
# top and bottom of a capacitor, the unordered ends of a resistor.
proc structure::signature {kind nets} {
    if {$kind eq "mos"} {
        return [list g [dict get $nets g] sd [lsort [list [dict get $nets s] [dict get $nets d]]]]
    }
    if {$kind eq "res"} {
        return [list ends [lsort [list [dict get $nets a] [dict get $nets b]]]]
    }
    return [list top [dict get $nets top] bottom [dict get $nets bottom]]
}

# MATCHED GROUPS OF A CELL DESCRIPTION
# Each group with its name, kind, body net, devices, matched devices, mirror pairs, and its unit's w and
# l in internal units. A description holds one group (devices or capacitors), several groups of one body
# (groups), or blocks, each a description of one or several groups with its own body. Devices with the
# same terminal nets are one device in the layout, so they join under a name such as "MRP0+MRP1".
# The unit's w and l in um are the group's own, or the description's where it holds one group; for a
# capacitor they are the MiM unit's. A group that holds matched devices or mirror pairs needs both, since
# its units and dummies are held to them; "" stands for a size that a group held by neither leaves out.
# A group, or a description of one group, may carry two keys:
#   matched  the list of its devices that are held to the common centroid; without it every device is.
#            The common centre is the mean centre of the units of the matched devices. A device left out
#            is still a device of the group, only not held to the centre; "matched {}" holds none, and
#            the capacitor units of such a group are not held to a ring of dummies. Devices joined under
#            one name are listed all or none, since their units can't be told apart.
#   mirror   a flat list of pairs of its devices {A B C D ...}: B is the mirror image of A about the
#            group's vertical axis, the mean x centre of the units of all its devices, and D of C. A
#            device named in no pair is not held by the mirror test. A paired device must stand alone
#            in the layout, not joined with another, and be paired with another device.
# A name that is not a device of the group fails, and so does either key on a description of several
# groups, or a size that is not a positive length on the grid, so that a garbled description never
# passes.
proc structure::groups {cell} {
    set name [dict get $cell name]
    if {[dict exists $cell blocks] || [dict exists $cell groups]} {
        foreach key {matched mirror} {
            if {[dict exists $cell $key]} {
                error "structure: $name: $key belongs to a group, not to a description of several groups"
            }
        }
    }
    if {[dict exists $cell blocks]} {
        set result {}
        foreach block [dict get $cell blocks] {
            lappend result {*}[groups $block]
        }
    } elseif {[dict exists $cell groups]} {
        set result [lmap group [dict get $cell groups] {
            group "$name [dict get $group name]" mos $cell [dict get $group devices] $group
        }]
    } elseif {[dict exists $cell devices] && [dict size [dict get $cell devices]]} {
        set result [list [group $name mos $cell [dict get $cell devices] $cell]]
    } elseif {[dict exists $cell capacitors] && [dict size [dict get $cell capacitors]]} {
        set result [list [group $name mim $cell [dict get $cell capacitors] $cell]]
    } else {
        set result {}
    }
    if {[llength $result] == 0} {
        error "structure: $name: the description holds no matched group"
    }
    return $result
}

# One group from its entries, the description's devices or capacitors, and the group's own keys.
proc structure::group {name kind cell entries keys} {
    variable micron_per_unit
    if {![dict exists $cell body]} {
        error "structure: $name: the description has no body net"
    }
    if {[dict size $entries] == 0} {
        error "structure: $name: the group holds no device"
    }
    set names [dict create]
    dict for {device terminals} $entries {
        dict lappend names [signature $kind $terminals] $device
    }
    # joined maps each device of the description to its name in the layout.
    set devices [dict create]
    set joined [dict create]
    dict for {signature list} $names {
        dict set devices [join $list +] $signature
        foreach device $list {
            dict set joined $device [join $list +]
        }
    }

    set matched [dict keys $devices]
    if {[dict exists $keys matched]} {
        set listed [dict get $keys matched]
        foreach device $listed {
            if {![dict exists $joined $device]} {
                error "structure: $name: matched names $device, which is not a device of the group"
            }
            foreach other [dict get $names [dict get $devices [dict get $joined $device]]] {
                if {$other ni $listed} {
                    error "structure: $name: matched names $device but not $other, which shares its nets as\
                        [dict get $joined $device], so their units can't be told apart"
                }
            }
        }
        set matched [lmap device [dict keys $devices] {
            if {[lindex [dict get $names [dict get $devices $device]] 0] ni $listed} continue
            set device
        }]
    }

    set pairs {}
    if {[dict exists $keys mirror]} {
        set listed [dict get $keys mirror]
        if {[llength $listed] % 2} {
            error "structure: $name: mirror lists [llength $listed] devices, which do not make pairs"
        }
        foreach {a b} $listed {
            foreach device [list $a $b] {
                if {![dict exists $joined $device]} {
                    error "structure: $name: the mirror pair $a $b names $device, which is not a device of the group"
                }
                if {[dict get $joined $device] ne $device} {
                    error "structure: $name: the mirror pair $a $b names $device, which shares its nets as\
                        [dict get $joined $device], so its units can't be told apart"
                }
            }
            if {$a eq $b} {
                error "structure: $name: the mirror pair $a $b names one device twice"
            }
            lappend pairs [list $a $b]
        }
    }
    # ends maps each device that stands alone, with a source apart from its drain, to its source and
    # drain, for the orientation of its units.
    set ends [dict create]
    if {$kind eq "mos"} {
        dict for {device terminals} $entries {
            if {[dict get $joined $device] eq $device && [dict get $terminals s] ne [dict get $terminals d]} {
                dict set ends $device [list [dict get $terminals s] [dict get $terminals d]]
            }
        }
    }
    set mirrored [expr {[dict exists $cell mirrored] && [dict get $cell mirrored]}]

    # SIZE OF THE UNIT
    set held [expr {[llength $matched] > 0 || [llength $pairs] > 0}]
    set size [dict create w "" l ""]
    foreach key {w l} {
        if {![dict exists $keys $key]} {
            if {$held} {
                error "structure: $name: the group has no $key, which the size of its units is checked against"
            }
            continue
        }
        set value [dict get $keys $key]
        if {![string is double -strict $value] || $value <= 0
            || abs(round($value / $micron_per_unit) * $micron_per_unit - $value) > 1e-9} {
            error "structure: $name: $key is '$value', not a positive length in um on the\
                [format %.3f $micron_per_unit] um grid"
        }
        dict set size $key [expr {round($value / $micron_per_unit)}]
    }
    return [dict create name $name kind $kind body [dict get $cell body] devices $devices matched $matched \
        mirror $pairs ends $ends mirrored $mirrored held $held w [dict get $size w] l [dict get $size l]]
}

# ROWS OF UNITS
# Units whose regions overlap in height form a row, so that a unit moved off its row's line still
# belongs to it; rows run from the top, units from the left.
proc structure::rows {units} {
    return [lreverse [bands $units 1]]
}

# COLUMNS OF UNITS
# Units whose regions overlap across form a column; columns run from the left.
proc structure::columns {units} {
    return [bands $units 0]
}

# Groups units whose regions overlap along one axis (0 across, 1 down), lowest band first, each band
# sorted along the other axis.
proc structure::bands {units axis} {
    set low [expr {$axis == 0 ? 0 : 1}]
    set high [expr {$low + 2}]
    set other [expr {$axis == 0 ? "y" : "x"}]
    set sorted [lsort -command [list apply {{low a b} {
        expr {[lindex [dict get $a region] $low] - [lindex [dict get $b region] $low]}
    }} $low] $units]
    set bands {}
    set band {}
    set reach {}
    foreach unit $sorted {
        set region [dict get $unit region]
        if {[llength $band] && [lindex $region $low] >= $reach} {
            lappend bands $band
            set band {}
        }
        if {![llength $band] || [lindex $region $high] > $reach} {
            set reach [lindex $region $high]
        }
        lappend band $unit
    }
    if {[llength $band]} {
        lappend bands $band
    }
    return [lmap band $bands {
        lsort -command [list apply {{key a b} {
            expr {[dict get $a $key] - [dict get $b $key]}
        }} $other] $band
    }]
}

# LINE OF A ROW OR COLUMN
# The centre height of a row (key y), or the centre of a column (key x), that most of its units share,
# in half units; "" where two heights tie.
proc structure::line {units key} {
    set counts [dict create]
    foreach unit $units {
        dict incr counts [dict get $unit $key]
    }
    return [majority $counts]
}

# UNITS OFF THEIR ROW'S LINE
# Every unit of a row stands on the row's line. names maps a unit's signature to its device. Returns the
# breaks, each naming the unit, its row and its offset.
proc structure::off_line {rows names} {
    set breaks {}
    foreach row $rows {
        set line [line $row y]
        if {$line eq ""} {
            lassign [bounds [lmap unit $row {dict get $unit region}]] x0 y0 x1 y1
            lappend breaks "the row from y = [micron [expr {2 * $y0}]] to [micron [expr {2 * $y1}]] um has no line\
                that most of its units share"
            continue
        }
        foreach unit $row {
            set offset [expr {[dict get $unit y] - $line}]
            if {$offset != 0} {
                lappend breaks "[unit_name $unit $names] at [place $unit] is [micron $offset] um off the line\
                    of its row at y = [micron $line] um"
            }
        }
    }
    return $breaks
}

# CENTROIDS OF A GROUP
# Each matched device's centroid, the mean centre of its units, against the group's common centre, the
# mean centre of all the units of its matched devices. Returns a list of dicts: device, units, x and y in
# half units, dx and dy in um, and past_x and past_y, true where the centroid lies more than one grid
# step off the centre. The bound is compared in whole numbers, so a centroid exactly one step off passes.
# A device without units fails, matched or not.
proc structure::centroids {group units} {
    variable step
    variable micron_per_half_unit
    set sums [sums $group $units]
    set matched [expr {[dict exists $group matched] ? [dict get $group matched] : [dict keys $sums]}]
    set total_x 0
    set total_y 0
    set total 0
    foreach device $matched {
        lassign [dict get $sums $device] count sx sy
        incr total $count
        incr total_x $sx
        incr total_y $sy
    }
    set result {}
    foreach device $matched {
        lassign [dict get $sums $device] count sx sy
        # Offsets times count and total, in half units.
        set scaled_x [expr {$sx * $total - $total_x * $count}]
        set scaled_y [expr {$sy * $total - $total_y * $count}]
        set bound [expr {$step * $count * $total}]
        lappend result [dict create device $device units $count \
            x [expr {double($sx) / $count}] y [expr {double($sy) / $count}] \
            dx [expr {$scaled_x * $micron_per_half_unit / ($count * $total)}] \
            dy [expr {$scaled_y * $micron_per_half_unit / ($count * $total)}] \
            past_x [expr {abs($scaled_x) > $bound}] past_y [expr {abs($scaled_y) > $bound}]]
    }
    return $result
}

# MIRROR PAIRS OF A GROUP
# Each pair {A B} of the group's mirror list against the group's vertical axis, the mean x centre of all
# the units of all its devices. B's x centroid lies at the mirror image of A's about the axis, and its y
# centroid at A's. Returns a list of dicts: a, b, axis (x in half units), dx, the offset of B's x
# centroid from the mirror image of A's, which is A's from the mirror image of B's, and dy, B's y
# centroid less A's, in um, and past_x and past_y, true where an offset is more than one grid step. As
# in the centroids, the bound is compared in whole numbers.
proc structure::mirrors {group units} {
    variable step
    variable micron_per_half_unit
    set sums [sums $group $units]
    set total 0
    set total_x 0
    dict for {device sum} $sums {
        lassign $sum count sx
        incr total $count
        incr total_x $sx
    }
    set result {}
    foreach pair [expr {[dict exists $group mirror] ? [dict get $group mirror] : {}}] {
        lassign $pair a b
        lassign [dict get $sums $a] count_a sx_a sy_a
        lassign [dict get $sums $b] count_b sx_b sy_b
        # Offsets times both counts and the total, in half units: x_a + x_b - 2 axis, and y_b - y_a.
        set scale [expr {$count_a * $count_b * $total}]
        set scaled_x [expr {($sx_a * $count_b + $sx_b * $count_a) * $total - 2 * $total_x * $count_a * $count_b}]
        set scaled_y [expr {($sy_b * $count_a - $sy_a * $count_b) * $total}]
        set bound [expr {$step * $scale}]
        lappend result [dict create a $a b $b axis [expr {double($total_x) / $total}] \
            dx [expr {$scaled_x * $micron_per_half_unit / $scale}] \
            dy [expr {$scaled_y * $micron_per_half_unit / $scale}] \
            past_x [expr {abs($scaled_x) > $bound}] past_y [expr {abs($scaled_y) > $bound}]]
    }
    return $result
}

# Each device of a group with the count of its units and the sums of their centres in half units, as a
# list {count sx sy}. A device without units fails.
proc structure::sums {group units} {
    set sums [dict create]
    dict for {device signature} [dict get $group devices] {
        set count 0
        set sx 0
        set sy 0
        foreach unit $units {
            if {[dict get $unit kind] eq [dict get $group kind] && [dict get $unit signature] eq $signature} {
                incr count
                incr sx [dict get $unit x]
                incr sy [dict get $unit y]
            }
        }
        if {$count == 0} {
            error "structure: [dict get $group name]: device $device has no unit in the layout"
        }
        dict set sums $device [list $count $sx $sy]
    }
    return $sums
}

# ORIENTATION OF A GROUP'S UNITS
# A unit's record lists its source and drain in the order that its drawing puts them, so every unit of
# an array drawn from one unit lists them alike, and in a mirrored array the units right of the group's
# axis list them the other way round. Each unit of a matched or mirrored device that stands alone takes
# the orientation that most such units of its group share. Returns the breaks, each naming the unit's
# device, its row from the top and column from the left among the group's units, and its place. A group
# whose units split evenly between the two orientations is a break.
proc structure::orientation {group units} {
    variable step
    if {[dict get $group kind] ne "mos"} {
        return {}
    }
    set held [lsort -unique [concat [dict get $group matched] {*}[dict get $group mirror]]]
    set signatures [dict create]
    foreach device $held {
        if {[dict exists $group ends $device]} {
            dict set signatures [dict get $group devices $device] $device
        }
    }
    if {[dict size $signatures] == 0} {
        return {}
    }
    set own [group_units $group $units]
    set total [llength $own]
    set total_x 0
    foreach unit $own {
        incr total_x [dict get $unit x]
    }
    set positions [positions $own]

    set tally [dict create 1 0 -1 0]
    set entries {}
    foreach unit $own {
        if {![dict exists $signatures [dict get $unit signature]]} {
            continue
        }
        set device [dict get $signatures [dict get $unit signature]]
        lassign [dict get $group ends $device] source drain
        set order [expr {[dict get $unit nets s] eq $source ? 1 : -1}]
        set right [expr {[dict get $group mirrored] && [dict get $unit x] * $total - $total_x > $step * $total}]
        set value [expr {$right ? -$order : $order}]
        dict incr tally $value
        lappend entries [list $unit $device $source $drain $value]
    }
    if {[dict get $tally 1] == [dict get $tally -1]} {
        return [list "the units of group [dict get $group name] stand in no orientation that most of them share"]
    }
    set common [expr {[dict get $tally 1] > [dict get $tally -1] ? 1 : -1}]
    set breaks {}
    foreach entry $entries {
        lassign $entry unit device source drain value
        if {$value != $common} {
            lassign [dict get $positions [unit_key $unit]] row column
            lappend breaks "the unit of $device in row $row and column $column of group [dict get $group name],\
                at [place $unit], has its source $source and drain $drain the other way round"
        }
    }
    return $breaks
}

# UNITS OFF THEIR COLUMNS
# The units of a group stand on a grid of columns: the pitch that most neighbours in its rows share,
# and the offset on that pitch that most of its units share. A unit off the grid is a break that names
# the unit, its offset and its column's line, as a unit off its row's line is named. A group without
# two units side by side has no pitch and is not held. A pitch or an offset that no majority shares
# is a break.
proc structure::off_columns {group units names} {
    set own [group_units $group $units]
    set spacings [dict create]
    foreach row [rows $own] {
        foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
            dict incr spacings [expr {[dict get $right x] - [dict get $left x]}]
        }
    }
    if {[dict size $spacings] == 0} {
        return {}
    }
    set pitch [majority $spacings]
    if {$pitch eq ""} {
        return [list "the units of group [dict get $group name] stand at no pitch that most of their neighbours share"]
    }
    set phases [dict create]
    foreach unit $own {
        dict incr phases [expr {[dict get $unit x] % $pitch}]
    }
    set phase [majority $phases]
    if {$phase eq ""} {
        return [list "the units of group [dict get $group name] stand on no column grid that most of them share"]
    }
    set breaks {}
    foreach unit $own {
        set offset [expr {([dict get $unit x] - $phase) % $pitch}]
        if {2 * $offset > $pitch} {
            set offset [expr {$offset - $pitch}]
        }
        if {$offset != 0} {
            lappend breaks "[unit_name $unit $names] at [place $unit] is [micron $offset] um off the line of\
                its column at x = [micron [expr {[dict get $unit x] - $offset}]] um"
        }
    }
    return $breaks
}

# The value that most entries of a dict of counts share, "" where two values tie.
proc structure::majority {counts} {
    set ranked [lsort -integer -decreasing -stride 2 -index 1 $counts]
    if {[llength $ranked] > 2 && [lindex $ranked 1] == [lindex $ranked 3]} {
        return ""
    }
    return [lindex $ranked 0]
}

# The units of a group's devices, dummies aside.
proc structure::group_units {group units} {
    set signatures [dict values [dict get $group devices]]
    return [lmap unit $units {
        if {[dict get $unit kind] ne [dict get $group kind] || [dict get $unit dummy]
            || [dict get $unit signature] ni $signatures} continue
        set unit
    }]
}

# Each unit's row from the top and column from the left among the given units, both from 1, keyed by
# its centre.
proc structure::positions {units} {
    set positions [dict create]
    set row 0
    foreach band [rows $units] {
        incr row
        set column 0
        foreach unit $band {
            incr column
            dict set positions [unit_key $unit] [list $row $column]
        }
    }
    return $positions
}

proc structure::unit_key {unit} {
    return "[dict get $unit x],[dict get $unit y]"
}

# SIZES OF UNITS AND DUMMIES
# Every unit of a group that holds matched devices or mirror pairs has the group's w and l, the units of
# its devices held to no centre, such as bias devices, too, and so has every dummy beside the group. A
# dummy stands beside the group of the nearest unit of a group among the units of its row. Where its row
# holds dummies alone, as the top and bottom rows of a ring of dummy capacitors, it takes the nearest
# among those of its column, and where that holds dummies alone too, as at a corner of the ring, the
# nearest of all. A dummy as near to units of two groups of different sizes can't be the dummy of both,
# which is a break. sets holds the lists of units that stand in rows together: the transistors, and the
# capacitors of a ring. A unit is named by its row and column among its group's units, as in the
# orientation, and a dummy among its group's units and dummies. A record without the w or l to check
# fails as garbled. Returns the breaks and the count of units and dummies held to a size.
proc structure::sizes {groups units sets} {
    set owners [dict create]
    set index 0
    foreach group $groups {
        foreach signature [dict values [dict get $group devices]] {
            dict set owners [list [dict get $group kind] $signature] $index
        }
        incr index
    }

    # DUMMIES BESIDE EACH GROUP
    set beside [dict create]
    set breaks {}
    foreach members $sets {
        set rows [rows $members]
        set columns [columns $members]
        foreach {bands lookup} [list $rows row_of $columns column_of] {
            set $lookup [dict create]
            set number 0
            foreach band $bands {
                foreach unit $band {
                    dict set $lookup [unit_key $unit] $number
                }
                incr number
            }
        }
        foreach unit $members {
            if {![dict get $unit dummy]} {
                continue
            }
            set key [unit_key $unit]
            set row [lindex $rows [dict get $row_of $key]]
            set column [lindex $columns [dict get $column_of $key]]
            foreach within [list $row $column $members] {
                set nearest [nearest $unit $within $owners]
                if {[llength $nearest]} {
                    break
                }
            }
            set held [lmap index $nearest {
                if {![dict get [lindex $groups $index] held]} continue
                set index
            }]
            if {[llength $held] == 0} {
                continue
            }
            set different [lsort -unique [lmap index $nearest {
                list [dict get [lindex $groups $index] w] [dict get [lindex $groups $index] l]
            }]]
            if {[llength $different] > 1} {
                set named [lsort [lmap index $nearest {
                    set group [lindex $groups $index]
                    set size [size_text [dict get $group w] [dict get $group l]]
                    format "group %s, W/L %s" [dict get $group name] $size
                }]]
                lappend breaks "the dummy at [place $unit] stands as near to [lindex $named 0], as to\
                    [join [lrange $named 1 end] { and }], so it can't be the dummy of both"
                continue
            }
            dict lappend beside [lindex $held 0] $unit
        }
    }

    # UNITS AND DUMMIES AGAINST THEIR GROUP
    set count 0
    set index 0
    foreach group $groups {
        if {![dict get $group held]} {
            incr index
            continue
        }
        set devices [dict create]
        dict for {device signature} [dict get $group devices] {
            dict set devices $signature $device
        }
        set own [group_units $group $units]
        set dummies [expr {[dict exists $beside $index] ? [dict get $beside $index] : {}}]
        set positions [positions $own]
        set dummy_positions [positions [concat $own $dummies]]
        set name [dict get $group name]
        foreach unit [concat $own $dummies] {
            incr count
            if {[dict get $unit dummy]} {
                set what "the dummy"
                set every "every dummy beside group $name"
                set where "beside group $name"
                lassign [dict get $dummy_positions [unit_key $unit]] row column
            } else {
                set what "the unit of [dict get $devices [dict get $unit signature]]"
                set every "every unit of group $name"
                set where "of group $name"
                lassign [dict get $positions [unit_key $unit]] row column
            }
            foreach key {w l} {
                if {[dict get $unit $key] eq ""} {
                    error "structure: the record of $what at [place $unit] is garbled: it has no $key,\
                        which $every carries"
                }
            }
            if {[dict get $unit w] != [dict get $group w] || [dict get $unit l] != [dict get $group l]} {
                lappend breaks "$what in row $row and column $column $where, at [place $unit], is drawn W/L\
                    [size_text [dict get $unit w] [dict get $unit l]], not the group's\
                    [size_text [dict get $group w] [dict get $group l]]"
            }
        }
        incr index
    }
    return [dict create breaks $breaks count $count]
}

# The indices of the groups whose units stand nearest the dummy among the given units, by the distance
# between centres.
proc structure::nearest {dummy units owners} {
    set least ""
    set found {}
    foreach unit $units {
        set key [list [dict get $unit kind] [dict get $unit signature]]
        if {[dict get $unit dummy] || ![dict exists $owners $key]} {
            continue
        }
        set dx [expr {[dict get $unit x] - [dict get $dummy x]}]
        set dy [expr {[dict get $unit y] - [dict get $dummy y]}]
        set distance [expr {$dx * $dx + $dy * $dy}]
        if {$least eq "" || $distance < $least} {
            set least $distance
            set found {}
        }
        if {$distance == $least} {
            lappend found [dict get $owners $key]
        }
    }
    return [lsort -unique -integer $found]
}

# A size in internal units as messages give it, W/L in um.
proc structure::size_text {w l} {
    if {$w eq "" || $l eq ""} {
        return "not given"
    }
    return "[micron [expr {2 * $w}]]/[micron [expr {2 * $l}]] um"
}

# CHECK ONE CELL
# Reads the flat layout and the device records of one cell and checks its matched groups against the
# description's membership and body nets: each group's matched devices on its common centre and its
# mirror pairs about its vertical axis (structure::groups tells the keys matched and mirror), each
# group's units in their orientation and on its grid of columns, every row of transistors between two
# dummies, the capacitor units of a group with matched devices in a ring of dummy capacitors, the units
# and dummies of each group held by either key at the group's size, and every device, resistors too,
# inside a closed guard ring. Resistors are no matched units and stand in no row. Returns a dict: breaks
# (a list of messages) and the figures of the summary line: worst (the centroid furthest off its
# centre, "" where no device is matched), units (of transistors and capacitors), dummies, sized (the
# units and dummies held to a size), rows, rings and resistors. A file that cannot be read fails.
proc structure::check {cell mag ext} {
    variable step
    set layout [read_mag $mag]
    set devices [read_ext $ext]
    set groups [groups $cell]
    set name [dict get $cell name]
    if {[llength $devices] == 0} {
        error "structure: $name: the layout has no device"
    }
    set bodies [lsort -unique [lmap group $groups {dict get $group body}]]
    set units [units $layout $devices $bodies]
    set breaks {}

    # CENTROIDS AND MIRROR PAIRS
    # Each group's matched devices against the group's own centre, and its pairs about its own axis.
    set worst {}
    set names [dict create]
    set owners [dict create]
    foreach group $groups {
        dict for {device signature} [dict get $group devices] {
            dict set names $signature $device
            dict set owners $signature [dict get $group body]
        }
        foreach centroid [centroids $group $units] {
            set offset [expr {max(abs([dict get $centroid dx]), abs([dict get $centroid dy]))}]
            if {$worst eq "" || $offset > [dict get $worst offset]} {
                set worst [dict merge $centroid [dict create offset $offset]]
            }
            if {[dict get $centroid past_x] || [dict get $centroid past_y]} {
                lappend breaks [format "centroid of %s is %.4f um off the common centre in x and %.4f um in y,\
                    past one grid step of %.3f um" [dict get $centroid device] [dict get $centroid dx] \
                    [dict get $centroid dy] [micron $step]]
            }
        }
        foreach pair [mirrors $group $units] {
            if {[dict get $pair past_x] || [dict get $pair past_y]} {
                lappend breaks [format "%s is %.4f um off the mirror image of %s about the axis at x = %s um in x\
                    and %.4f um in y, past one grid step of %.3f um" [dict get $pair b] [dict get $pair dx] \
                    [dict get $pair a] [micron [dict get $pair axis]] [dict get $pair dy] [micron $step]]
            }
        }
    }

    # ORIENTATION AND COLUMNS
    foreach group $groups {
        lappend breaks {*}[orientation $group $units] {*}[off_columns $group $units $names]
    }
    foreach unit $units {
        if {[dict get $unit kind] ne "res" && ![dict get $unit dummy]
            && ![dict exists $names [dict get $unit signature]]} {
            lappend breaks "the unit at [place $unit] on [dict values [dict get $unit nets]] is neither a device of the group nor a dummy"
        }
    }

    # DUMMIES
    # Resistors are no matched units: they stand in no row. The capacitor units of a group that holds no
    # matched device stand in rows of their own, on their lines, but not in the ring of dummies.
    set free [dict create]
    foreach group $groups {
        if {[dict get $group kind] eq "mim" && [llength [dict get $group matched]] == 0} {
            foreach signature [dict values [dict get $group devices]] {
                dict set free $signature 1
            }
        }
    }
    set mos {}
    set mim {}
    set res {}
    set mim_free {}
    foreach unit $units {
        if {[dict get $unit kind] eq "mim" && ![dict get $unit dummy]
            && [dict exists $free [dict get $unit signature]]} {
            lappend mim_free $unit
        } else {
            lappend [dict get $unit kind] $unit
        }
    }
    set mos_rows [rows $mos]
    set mim_rows [rows $mim]
    set free_rows [rows $mim_free]
    lappend breaks {*}[off_line $mos_rows $names] {*}[off_line $mim_rows $names] {*}[off_line $free_rows $names]
    lappend breaks {*}[row_ends $mos_rows]
    if {[llength $mim_rows]} {
        lappend breaks {*}[ring $mim_rows [columns $mim]]
    }
    set row_count [expr {[llength $mos_rows] + [llength $mim_rows] + [llength $free_rows]}]

    # SIZES
    set sizes [sizes $groups $units [list $mos $mim]]
    lappend breaks {*}[dict get $sizes breaks]

    # GUARD RINGS
    # A unit's body is its group's, or a dummy's net; a unit of no group has none.
    set units [lmap unit $units {
        set signature [dict get $unit signature]
        if {[dict get $unit dummy]} {
            dict set unit body [lindex [dict values [dict get $unit nets]] 0]
        } elseif {[dict exists $owners $signature]} {
            dict set unit body [dict get $owners $signature]
        }
        set unit
    }]
    set rings [guard_rings $layout $units]
    lappend breaks {*}[dict get $rings breaks]

    set dummies 0
    foreach unit $units {
        incr dummies [dict get $unit dummy]
    }
    set unit_count [expr {[llength $mos] + [llength $mim] + [llength $mim_free]}]
    return [dict create breaks $breaks worst $worst units $unit_count dummies $dummies \
        sized [dict get $sizes count] rows $row_count rings [dict get $rings count] resistors [llength $res]]
}

# ROW ENDS
# Every row begins and ends with a dummy. Returns the breaks.
proc structure::row_ends {rows} {
    set breaks {}
    foreach row $rows {
        foreach end {left right} unit [list [lindex $row 0] [lindex $row end]] {
            if {![dict get $unit dummy]} {
                lappend breaks "the row at y = [micron [row_height $row]] um has no dummy at its $end end"
            }
        }
    }
    return $breaks
}

# RING OF DUMMY UNITS
# The first and last rows hold only dummies and a unit in every column, and every row begins and ends
# with a dummy in the first and the last column. Returns the breaks.
proc structure::ring {rows columns} {
    set breaks {}
    foreach edge {top bottom} row [list [lindex $rows 0] [lindex $rows end]] {
        foreach unit $row {
            if {![dict get $unit dummy]} {
                lappend breaks "the dummy ring's $edge row holds a capacitor unit at [place $unit]"
            }
        }
        foreach column $columns {
            if {![shares $row $column]} {
                lappend breaks "the dummy ring's $edge row has no unit in the column at\
                    x = [micron [line $column x]] um"
            }
        }
    }
    foreach side {left right} column [list [lindex $columns 0] [lindex $columns end]] {
        foreach row $rows {
            if {![shares $row $column]} {
                lappend breaks "the dummy ring's $side side has no unit in the row at y = [micron [row_height $row]] um"
            }
        }
    }
    return [concat $breaks [row_ends $rows]]
}

# A unit as messages name it: a dummy, a unit of a named device, or a unit on other nets.
proc structure::unit_name {unit names} {
    if {[dict get $unit dummy]} {
        return "the dummy"
    }
    set signature [dict get $unit signature]
    if {[dict exists $names $signature]} {
        return "the unit of [dict get $names $signature]"
    }
    return "the unit on [dict values [dict get $unit nets]]"
}

# Whether two lists of units hold a unit in common.
proc structure::shares {units others} {
    foreach unit $units {
        if {$unit in $others} {
            return 1
        }
    }
    return 0
}

# The line of a row, or the centre of its first unit where its units tie.
proc structure::row_height {row} {
    set line [line $row y]
    return [expr {$line eq "" ? [dict get [lindex $row 0] y] : $line}]
}

# GUARD RINGS
# A ring is a connected piece of tap whose bounds hold device regions. Every device, resistors too, lies
# inside a ring, and a fill from outside each ring, walled by its tap alone and then by the metal1 that
# lies on its tap alone, reaches none of the devices inside. The units inside one ring that carry a body
# net share one. Returns the count of rings and the breaks.
proc structure::guard_rings {layout units} {
    variable taps
    variable metal1
    set pieces [components [merge [layers $layout $taps]]]
    set wiring [merge [layers $layout $metal1]]
    set breaks {}
    set count 0
    set guarded {}
    foreach piece $pieces {
        set box [bounds $piece]
        set regions {}
        set inner {}
        foreach unit $units {
            if {[inside [dict get $unit region] $box]} {
                lappend regions [dict get $unit region]
                lappend inner $unit
            }
        }
        if {[llength $regions] == 0} {
            continue
        }
        incr count
        lappend guarded {*}$regions
        set where "the guard ring from [micron [expr {2 * [lindex $box 0]}]], [micron [expr {2 * [lindex $box 1]}]]\
            to [micron [expr {2 * [lindex $box 2]}]], [micron [expr {2 * [lindex $box 3]}]] um"
        set bodies [lsort -unique [lmap unit $inner {
            if {![dict exists $unit body]} continue
            dict get $unit body
        }]]
        if {[llength $bodies] > 1} {
            lappend breaks "$where holds units of the bodies [join $bodies { and }]"
        }
        foreach {layer wall} [list tap $piece metal1 [merge [clip $wiring $piece]]] {
            if {[llength $wall] == 0} {
                lappend breaks "$where has no $layer"
                continue
            }
            set hits [reached $wall $regions]
            if {[llength $hits]} {
                lappend breaks "$where is open on $layer: a fill from outside reaches [llength $hits] devices,\
                    the first at [place [lindex $inner [lindex $hits 0]]]"
            }
        }
    }
    foreach unit $units {
        if {[dict get $unit region] ni $guarded} {
            lappend breaks "the device at [place $unit] lies inside no guard ring"
        }
    }
    return [dict create count $count breaks $breaks]
}

# DISTANCES IN UM
# Centres are kept in half units; one internal unit of the sky130 .mag and .ext files is 0.005 um.
proc structure::micron {half_units} {
    variable micron_per_half_unit
    return [format %.3f [expr {$half_units * $micron_per_half_unit}]]
}

proc structure::place {unit} {
    return "([micron [dict get $unit x]], [micron [dict get $unit y]]) um"
}
