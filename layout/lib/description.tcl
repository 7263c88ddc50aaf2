namespace eval description {
    namespace export check write_netlist
}

# KEYS AND PORTS OF A CELL DESCRIPTION
# Checks that the description has every key, that no port repeats and that the body net is a port.
# what names the primitive in messages.
proc description::check {cell keys what} {
    foreach key $keys {
        if {![dict exists $cell $key]} {
            error "$what: the cell description has no $key"
        }
    }
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$what: $name: the ports $ports repeat a name"
    }
    if {[dict get $cell body] ni $ports} {
        error "$what: $name: the body net [dict get $cell body] is not a port"
    }
}

# WRITE A NETLIST
# Writes the lines of a netlist to the path, making its folder, and returns the path.
proc description::write_netlist {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
