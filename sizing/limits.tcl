namespace eval sizing {}

# CORNERS OF THE SPECIFICATION
# Reads the kit, the [[corner]] tables and the name, min and max of each [[spec]] table of a limits
# file or of a configuration and the files it includes, which it names from the project's root, the
# current folder. Every line of a corner table must parse and hold a known key; other lines and tables
# are passed over. A corner name may stand once. Returns the kit, the corners and the rows.
proc sizing::corners {path} {
    lassign [sizing::specification_corners $path] kit corners rows added
    return [list $kit [concat $corners $added] $rows]
}

# The same, with the corners of the specification apart from those that a configuration adds: where
# the file includes others, their corners are the specification's and its own are added. Returns the
# kit, the specification's corners, the rows and the added corners.
proc sizing::specification_corners {path} {
    lassign [sizing::read_limits $path {}] kit corners rows
    if {$kit eq ""} {
        error "limits: $path names no kit"
    }
    if {[llength $corners] == 0} {
        error "limits: $path has no corner"
    }
    set includes [expr {[lsearch -exact -index 0 $corners included] >= 0}]
    set specification {}
    set added {}
    set names {}
    foreach item $corners {
        lassign $item origin corner
        set corner [sizing::check_corner $corner $path]
        if {[dict get $corner name] in $names} {
            error "limits: corner [dict get $corner name] stands twice in $path and what it includes"
        }
        lappend names [dict get $corner name]
        if {$includes && $origin eq "own"} {
            lappend added $corner
        } else {
            lappend specification $corner
        }
    }
    return [list $kit $specification $rows $added]
}

# The kit, corners and rows of one file and of the files it includes, in the order they stand. Each
# corner comes as a pair of its origin, own or included, and its table. reading holds the files on the
# way, so that a file that includes itself fails.
proc sizing::read_limits {path reading} {
    if {![file isfile $path]} {
        error "limits: there is no limits file $path"
    }
    if {[file normalize $path] in $reading} {
        error "limits: $path includes itself"
    }
    lappend reading [file normalize $path]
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
                lappend corners [list own [dict create]]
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
            if {$key eq "include"} {
                lassign [sizing::read_limits [sizing::toml_value $value $path $number] $reading] \
                    included_kit included_corners included_rows
                if {$included_kit ne ""} {
                    set kit $included_kit
                }
                foreach item $included_corners {
                    lappend corners [list included [lindex $item 1]]
                }
                lappend rows {*}$included_rows
            }
            continue
        }
        if {$key ni {name process vdd temp res cap params}} {
            error "limits: $path:$number has the unknown corner key $key"
        }
        set corner [lindex $corners end 1]
        dict set corner $key [sizing::toml_value $value $path $number]
        lset corners end 1 $corner
    }
    return [list $kit $corners $rows]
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
