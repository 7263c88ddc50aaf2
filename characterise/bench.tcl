source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval bench {
    # The combined models that sign-off's header includes need ngspice's HSPICE compatibility.
    variable init {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}}
    variable environment {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
}

# DECK
# The model header and the cell netlist, the parameters, and the bench netlist without its title line.
# params is a dict of parameter name to value.
proc bench::deck {title header netlist bench params what} {
    foreach path [list $header $netlist $bench] {
        if {![file isfile $path]} {
            error "$what: there is no file $path"
        }
    }
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel
    if {![regexp -nocase {^\s*\.end\s*$} [lindex [lsearch -all -inline -not -regexp $lines {^\s*$}] end]]} {
        error "$what: the bench $bench does not end with .end"
    }
    set text "* $title\n.include \"[file normalize $header]\"\n.include \"[file normalize $netlist]\"\n"
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }
    append text [join [lrange $lines 1 end] \n]
    return $text
}

# LINES OF THE CELL
# The lines of the first subcircuit of that name, each with its continuation lines joined, as pairs of
# the number of its first line and its text. Comments and blank lines are left out.
proc bench::subcircuit {path cell what} {
    if {![file isfile $path]} {
        error "$what: there is no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $joined]} {
            lset joined end 1 "[lindex $joined end 1] $rest"
        } elseif {![regexp {^\s*(\*.*)?$} $line]} {
            lappend joined [list $number $line]
        }
    }

    set inside 0
    set result {}
    foreach item $joined {
        set words [regexp -all -inline {\S+} [lindex $item 1]]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            set inside [expr {$keyword eq ".subckt" && [lindex $words 1] eq $cell}]
            continue
        }
        if {$keyword eq ".ends"} {
            return $result
        }
        lappend result $item
    }
    if {$inside} {
        error "$what: subcircuit $cell of $path has no .ends"
    }
    error "$what: $path has no subcircuit $cell"
}

# NET OF A NODE
# With R and C extraction a net's other pieces are NET__*, so a node names its net up to the first
# double underscore, in capitals as ngspice reads names without case.
proc bench::net {node} {
    return [string toupper [regsub {__.*$} $node ""]]
}

# VALUES PRINTED BY A BENCH
# Every line "name = number" of the log. A name printed twice, or a value that is not a number, fails.
proc bench::values {log what} {
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name text]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$what: the bench printed $name twice"
        }
        dict set values $name [ngspice::number $text "the bench's $name" $what]
    }
    return $values
}

# The values of the names, each of which the bench must have printed.
proc bench::require {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$what: the bench printed no $name"
        }
    }
    return [dict filter $values key {*}$names]
}

# SIGN-OFF'S ENVIRONMENT
# The corner, header, netlist and folder of a command bench's run, as a list in that order.
proc bench::environment {what} {
    variable environment
    set missing [lmap name $environment {expr {[info exists ::env($name)] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "$what: the environment has no [join $missing {, }]"
    }
    return [lmap name $environment {set ::env($name)}]
}

# Figures as lines "name = number".
proc bench::lines {figures} {
    return [join [lmap {name value} $figures {format "%s = %.8g" $name $value}] \n]
}

# MAIN OF A COMMAND BENCH
# Checks the arguments against the usage and sign-off's environment, runs the measurement with the
# arguments and then the corner, header, netlist and folder, and prints its figures. Exits 2 on a wrong
# call and 1 when the measurement fails.
proc bench::main {what usage measure} {
    if {[llength $::argv] != [llength [lrange $usage 2 end]]} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[catch {bench::environment $what} environment]} {
        puts stderr $environment
        exit 2
    }
    if {[catch {$measure {*}$::argv {*}$environment} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
