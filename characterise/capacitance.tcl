# Capacitance between the ports of one extracted cell, and from each port to the substrate.
# tclsh characterise/capacitance.tcl NETLIST CELL LIMITS CORNER FOLDER
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing limits.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing deck.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

# The procs here call ::read for the built-in, since capacitance::read hides it inside the namespace.
namespace eval capacitance {
    variable frequency 1e6
}

# PORTS OF THE CELL
# The port list of the named subcircuit, with its continuation lines. Port names that ngspice would
# fold together, since it reads names without case, are refused.
proc capacitance::ports {path cell} {
    if {![file isfile $path]} {
        error "capacitance: there is no netlist $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set text [regsub -all {\n[ \t]*\+} $text " "]

    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "capacitance: $path has no subcircuit $cell"
    }

    set ports {}
    foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend ports $word
    }
    if {[llength $ports] == 0} {
        error "capacitance: subcircuit $cell of $path has no ports"
    }
    set seen [dict create]
    foreach port $ports {
        set key [string tolower $port]
        if {[dict exists $seen $key]} {
            error "capacitance: subcircuit $cell has the ports [dict get $seen $key] and $port, which ngspice reads as one"
        }
        dict set seen $key $port
    }
    return $ports
}

# AC DECK
# The cell once, each port on its own 0 V source, and one AC analysis a port with that port's source
# at 1 V. The sources take numbered nodes, so that port names reach ngspice only through the cell.
proc capacitance::deck {kit corner netlist cell ports} {
    variable frequency
    set count [llength $ports]
    set text "* capacitance of $cell at corner [dict get $corner name]\n"
    append text [sizing::model_header $kit $corner]
    append text ".temp [dict get $corner temp]\n"
    append text ".include \"[file normalize $netlist]\"\n"

    set nodes {}
    set branches {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend nodes port$index
        lappend branches v$index#branch
    }
    append text "xcell [join $nodes " "] $cell\n"
    for {set index 1} {$index <= $count} {incr index} {
        append text "v$index port$index 0 dc 0 ac 0\n"
    }

    # Every analysis appends its row to currents.txt, so capacitance::run deletes an old one first.
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset appendwrite\n"
    for {set index 1} {$index <= $count} {incr index} {
        append text "alter v$index acmag = 1\n"
        append text "ac lin 1 $frequency $frequency\n"
        append text "wrdata currents.txt [join $branches " "]\n"
        append text "alter v$index acmag = 0\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# NGSPICE RUN
# Runs the deck in batch in the folder, which gets deck.sp, ngspice.log and currents.txt.
proc capacitance::run {folder deck} {
    foreach output {currents.txt capacitance.txt} {
        file delete [file join $folder $output]
    }
    ngspice::run $folder $deck capacitance
}

# A decimal number, finite. Anything else is an error that names where it came from.
proc capacitance::number {text where} {
    return [ngspice::number $text $where capacitance]
}

# CURRENTS OF THE RUNS
# Reads currents.txt of a cell with count ports, which holds a header and a row for each analysis. A
# row gives the frequency and then the real and imaginary current of each source. Returns the
# imaginary parts, one row for each driven port.
proc capacitance::currents {path count} {
    variable frequency
    if {![file isfile $path]} {
        error "capacitance: ngspice wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    set header [list frequency]
    for {set index 1} {$index <= $count} {incr index} {
        lappend header v$index#branch v$index#branch
    }
    if {[llength $lines] != 2 * $count} {
        error "capacitance: $path has [llength $lines] lines, not [expr {2 * $count}] for $count ports"
    }
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set number [expr {2 * $index + 1}]
        set names [regexp -all -inline {\S+} [lindex $lines [expr {$number - 1}]]]
        if {$names ne $header} {
            error "capacitance: $path:$number is not the header of the currents: [lindex $lines [expr {$number - 1}]]"
        }
        set fields [regexp -all -inline {\S+} [lindex $lines $number]]
        if {[llength $fields] != 2 * $count + 1} {
            error "capacitance: $path:[expr {$number + 1}] has [llength $fields] fields, not [expr {2 * $count + 1}]"
        }
        set values [lmap field $fields {capacitance::number $field "$path:[expr {$number + 1}]"}]
        if {abs([lindex $values 0] / $frequency - 1.0) > 1e-9} {
            error "capacitance: $path:[expr {$number + 1}] is at [lindex $values 0] Hz, not $frequency Hz"
        }
        set row {}
        for {set column 2} {$column <= 2 * $count} {incr column 2} {
            lappend row [lindex $values $column]
        }
        lappend rows $row
    }
    return $rows
}

# CAPACITANCES FROM THE CURRENTS
# With port X at 1 V, the source of another port Y carries j*omega*C_XY and X's own source
# -j*omega*C_X, where C_X is the total on X. The substrate takes what the other ports do not. A coupling
# is the mean of its two directions, which agree for a passive network but need not for a MOS channel.
# Returns a dict of coupling, substrate and total, in fF.
proc capacitance::solve {ports rows} {
    variable frequency
    set scale [expr {1e15 / (2.0 * acos(-1) * $frequency)}]
    set count [llength $ports]
    set result [dict create coupling {} substrate {} total {}]
    for {set driven 0} {$driven < $count} {incr driven} {
        set row [lindex $rows $driven]
        set total [expr {-[lindex $row $driven] * $scale}]
        set others 0.0
        for {set sensed 0} {$sensed < $count} {incr sensed} {
            if {$sensed != $driven} {
                set others [expr {$others + [lindex $row $sensed] * $scale}]
            }
        }
        set name [lindex $ports $driven]
        dict set result total $name $total
        dict set result substrate $name [expr {$total - $others}]
    }
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set forward [lindex $rows $first $second]
            set backward [lindex $rows $second $first]
            dict set result coupling [lindex $ports $first] [lindex $ports $second] \
                [expr {0.5 * ($forward + $backward) * $scale}]
        }
    }
    return $result
}

# RESULT FILE
# One line a port pair, then the substrate and total lines of each port, in port order.
proc capacitance::text {ports result} {
    set lines {}
    set count [llength $ports]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set one [lindex $ports $first]
            set two [lindex $ports $second]
            lappend lines [format "coupling %s %s %.7g" $one $two [dict get $result coupling $one $two]]
        }
    }
    foreach port $ports {
        lappend lines [format "substrate %s %.7g" $port [dict get $result substrate $port]]
        lappend lines [format "total %s %.7g" $port [dict get $result total $port]]
    }
    return "[join $lines \n]\n"
}

# Reads a result file back into the dict that capacitance::solve returns. Every port of a total line
# must have its substrate line and a coupling line with every other port.
proc capacitance::read {path} {
    if {![file isfile $path]} {
        error "capacitance: there is no result file $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set result [dict create coupling {} substrate {} total {}]
    set ports {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set kind [lindex $fields 0]
        set where "$path:$number"
        if {$kind eq "coupling" && [llength $fields] == 4} {
            lassign $fields kind one two value
            if {$one eq $two} {
                error "capacitance: $where couples $one to itself"
            }
            if {[dict exists $result coupling $one $two] || [dict exists $result coupling $two $one]} {
                error "capacitance: $where repeats the coupling of $one and $two"
            }
            dict set result coupling $one $two [capacitance::number $value $where]
        } elseif {$kind in {substrate total} && [llength $fields] == 3} {
            lassign $fields kind port value
            if {[dict exists $result $kind $port]} {
                error "capacitance: $where repeats the $kind of $port"
            }
            dict set result $kind $port [capacitance::number $value $where]
            if {$kind eq "total"} {
                lappend ports $port
            }
        } else {
            error "capacitance: $where does not parse: $line"
        }
    }

    if {[llength $ports] == 0} {
        error "capacitance: $path has no total line"
    }
    foreach port [dict keys [dict get $result substrate]] {
        if {$port ni $ports} {
            error "capacitance: $path has a substrate line but no total line for $port"
        }
    }
    foreach one [dict keys [dict get $result coupling]] {
        foreach two [dict keys [dict get $result coupling $one]] {
            foreach port [list $one $two] {
                if {$port ni $ports} {
                    error "capacitance: $path couples $port, which has no total line"
                }
            }
        }
    }
    foreach port $ports {
        if {![dict exists $result substrate $port]} {
            error "capacitance: $path has no substrate line for $port"
        }
    }
    foreach one $ports {
        foreach two $ports {
            if {$one ne $two && ![dict exists $result coupling $one $two] && ![dict exists $result coupling $two $one]} {
                error "capacitance: $path has no coupling line for $one and $two"
            }
        }
    }
    return $result
}

# The coupling of two ports from a result dict, in either order.
proc capacitance::coupling {result one two} {
    if {[dict exists $result coupling $one $two]} {
        return [dict get $result coupling $one $two]
    }
    if {[dict exists $result coupling $two $one]} {
        return [dict get $result coupling $two $one]
    }
    error "capacitance: there is no coupling of $one and $two"
}

# MEASUREMENT
# Writes FOLDER/capacitance.txt and returns its text.
proc capacitance::measure {netlist cell limits name folder} {
    set ports [capacitance::ports $netlist $cell]
    lassign [sizing::corners $limits] kit corners
    if {$name ni [lmap corner $corners {dict get $corner name}]} {
        error "capacitance: corner $name is not in $limits"
    }
    set deck [capacitance::deck $kit [sizing::corner $corners $name] $netlist $cell $ports]

    set folder [file normalize $folder]
    capacitance::run $folder $deck
    set rows [capacitance::currents [file join $folder currents.txt] [llength $ports]]
    set text [capacitance::text $ports [capacitance::solve $ports $rows]]

    # Read the file back so that what it holds has passed the same checks as every later reader's.
    set path [file join $folder capacitance.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    capacitance::read $path
    return $text
}

# MAIN
# Runs only when tclsh runs this file, so that the tests can source it.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 5} {
        puts stderr "usage: tclsh characterise/capacitance.tcl NETLIST CELL LIMITS CORNER FOLDER"
        exit 2
    }
    if {[catch {capacitance::measure {*}$::argv} text]} {
        puts stderr $text
        exit 1
    }
    puts -nonewline $text
}
