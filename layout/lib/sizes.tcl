namespace eval sizes {
    namespace export read require
}

# READ THE SIZES SOURCE
# Evaluates the file in a safe interpreter, so that it can set variables and arrays but run nothing else.
# Returns a dict of array name to a dict of key and value; plain variables sit under the group "".
proc sizes::read {path} {
    if {![file isfile $path]} {
        error "sizes: there is no sizes file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set child [interp create -safe]
    set before [$child eval {info vars}]
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "sizes: $path does not parse: $message"
    }
    set result [dict create]
    foreach name [$child eval {info vars}] {
        if {$name in $before} {
            continue
        }
        if {[$child eval [list array exists $name]]} {
            foreach {key value} [$child eval [list array get $name]] {
                dict set result $name $key $value
            }
        } else {
            dict set result "" $name [$child eval [list set $name]]
        }
    }
    interp delete $child
    return $result
}

# REQUIRE KEYS
# Returns the group's dict after checking that each key is there; keys in numbers must be positive numbers,
# keys in counts positive integers.
proc sizes::require {sizes group {numbers {}} {counts {}} {words {}}} {
    if {![dict exists $sizes $group]} {
        error "sizes: the group $group is missing"
    }
    set values [dict get $sizes $group]
    foreach key [concat $numbers $counts $words] {
        if {![dict exists $values $key]} {
            error "sizes: $group\($key\) is missing"
        }
    }
    foreach key $numbers {
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes: $group\($key\) is '$value', not a positive number"
        }
    }
    foreach key $counts {
        set value [dict get $values $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "sizes: $group\($key\) is '$value', not a positive integer"
        }
    }
    foreach key $words {
        set value [dict get $values $key]
        if {![regexp {^[A-Za-z0-9_]+$} $value]} {
            error "sizes: $group\($key\) is '$value', not a name"
        }
    }
    return $values
}
