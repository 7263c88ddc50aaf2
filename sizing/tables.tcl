namespace eval sizing {}

# READ A DEVICE TABLE
# Reads a table that ngspice's wrdata wrote with one scale column and named vectors. Returns a dict of
# column name to list of values; every name in columns must be there, and every row must be numbers.
proc sizing::read_table {path columns} {
    if {![file isfile $path]} {
        error "sizing: the device table $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $lines] < 3 || [lindex $names 0] ni {v-sweep i-sweep}} {
        error "sizing: the device table $path has no header and rows"
    }
    foreach name $columns {
        if {$name ni $names} {
            error "sizing: the device table $path has no column $name"
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $names]} {
            error "sizing: $path:$number does not parse: $line"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "sizing: $path:$number does not parse: $line"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# The saved operating-point value of a unit.
proc sizing::parameter {name device key} {
    return "@m.x${name}_1.msky130_fd_pr__$device\[$key\]"
}

# Reads the one "name = number" line of a small result file.
proc sizing::read_value {path name} {
    if {![file isfile $path]} {
        error "sizing: the result file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "sizing: $path holds no number for $name"
    }
    return $value
}

# INTERPOLATION
# Linear interpolation of ys at x, where xs rises strictly; x outside the table is an error.
proc sizing::interpolate {xs ys x {what value}} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "sizing: the table for the $what has [llength $xs] and [llength $ys] points"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "sizing: the $what at [format %.4g $x] lies outside the table, [format %.4g [lindex $xs 0]] to [format %.4g [lindex $xs end]]"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    if {$x1 <= $x0} {
        error "sizing: the table for the $what does not rise at [format %.4g $x0]"
    }
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Each value of a list times a factor.
proc sizing::scale {values factor} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * $factor}]
    }
    return $result
}

# Drops the leading points where the column does not rise strictly, so that it can serve as xs.
# Subthreshold currents at the table's low end can repeat; the points that follow must all rise.
proc sizing::rising {xs ys} {
    set first 0
    for {set index 1} {$index < [llength $xs]} {incr index} {
        if {[lindex $xs $index] <= [lindex $xs [expr {$index - 1}]]} {
            set first $index
        }
    }
    return [list [lrange $xs $first end] [lrange $ys $first end]]
}
