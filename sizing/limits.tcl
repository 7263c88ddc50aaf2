namespace eval sizing {}

# CORNERS OF THE SPECIFICATION
# Reads the kit, the [[corner]] tables and the name, min and max of each [[spec]] table of a limits
# file. Every line of a corner table must parse and hold a known key; other lines and tables are
# passed over. Returns the kit, the corners and the rows.
proc sizing::corners {path} {
    if {![file isfile $path]} {
        error "limits: there is no limits file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set kit ""
    set corners {}
    set rows {}
    set table ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $text -> table]} {
            if {$table eq "corner"} {
                lappend corners [dict create]
            }
            if {$table eq "spec"} {
                lappend rows [dict create]
            }
            continue
        }
        if {$table eq "spec" && [regexp {^(name|min|max)\s*=\s*(.+)$} $text -> key value]} {
            set row [lindex $rows end]
            dict set row $key [sizing::toml_value $value $path $number]
            lset rows end $row
            continue
        }
        if {$table ni {"" corner}} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "limits: $path:$number does not parse: $line"
        }
        if {$table eq ""} {
            if {$key eq "kit"} {
                set kit [sizing::toml_value $value $path $number]
            }
            continue
        }
        if {$key ni {name process vdd temp res cap params}} {
            error "limits: $path:$number has the unknown corner key $key"
        }
        set corner [lindex $corners end]
        dict set corner $key [sizing::toml_value $value $path $number]
        lset corners end $corner
    }
    if {$kit eq ""} {
        error "limits: $path names no kit"
    }
    if {[llength $corners] == 0} {
        error "limits: $path has no corner"
    }
    set result {}
    foreach corner $corners {
        lappend result [sizing::check_corner $corner $path]
    }
    return [list $kit $result $rows]
}

# One TOML value: a number, a quoted string or an inline table of numbers.
proc sizing::toml_value {value path number} {
    set value [string trim $value]
    if {[string is double -strict $value]} {
        return $value
    }
    if {[regexp {^"([^"]*)"$} $value -> text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $value -> inside]} {
        set table [dict create]
        foreach entry [split $inside ,] {
            if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(\S+)\s*$} $entry -> key item] || ![string is double -strict $item]} {
                error "limits: $path:$number has an inline table that does not parse: $value"
            }
            dict set table $key $item
        }
        return $table
    }
    error "limits: $path:$number has a value that does not parse: $value"
}

proc sizing::check_corner {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "limits: a corner of $path has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "limits: corner $name has the unknown process [dict get $corner process]"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "limits: corner $name has $key '[dict get $corner $key]', not a number"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typical
        }
        if {[dict get $corner $key] ni {typical low high}} {
            error "limits: corner $name has the unknown $key corner [dict get $corner $key]"
        }
    }
    if {![dict exists $corner params]} {
        dict set corner params [dict create]
    }
    return $corner
}

# The first row (a dict) whose key holds value.
proc sizing::find {rows key value} {
    foreach row $rows {
        if {[dict get $row $key] eq $value} {
            return $row
        }
    }
    error "sizing: there is no row with $key $value"
}

# The corner of a name, from the list that sizing::corners returns.
proc sizing::corner {corners name} {
    return [sizing::find $corners name $name]
}
