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

# START OF THE OPERATING POINT
# From the bench's own nodesets, an operating point of an extracted cell in a bench with loops around
# it can go through gmin or source stepping and end on a state off the rails. So a bench first solves
# its deck with the cell's schematic netlist, started from hand sizing's voltages of the nets that set
# the cell's point, and then the deck with every node of the extracted cell set to that solution's
# voltage of its net. Every node of that second solution becomes a nodeset of the bench's own runs.
# Gmin stepping can also end on a false point inside the rails. So after each solve every net with a
# hand voltage is held to its window about that voltage, and the bench prints the largest share of a
# window, which a row of the bench holds to 100 %. A failed run would leave a planted fault that moves
# the point, a true one, without figures.

# The deck's operating point from the schematic solution, as node voltages, and the largest share of
# a window that a net took in either solve. The deck includes the cell's netlist, and instance is the
# deck's instance of the cell. hand is a dict of the cell's nets to their voltages by hand sizing, and
# windows the distance that each of those nets may keep from its hand voltage. Each solve's distances
# go to distances.txt in its folder.
proc bench::start {deck folder what netlist schematic cell instance hand windows} {
    set drawn [bench::begun $deck $netlist $schematic $cell $instance $hand $what]
    set voltages [bench::solved $drawn [file join $folder schematic] $what]
    set worst [bench::checked $voltages [bench::ports $drawn $schematic $cell $instance $what] $instance $hand \
        $windows [file join $folder schematic] $what]

    set inside [string tolower $instance].*
    set outside [dict filter $voltages script {node value} {expr {![string match $inside $node]}}]
    set mapped [bench::mapped $voltages $deck $netlist $cell $instance $what]
    set voltages [bench::solved [bench::started $deck [dict merge $outside $mapped] $what] [file join $folder extracted] $what]
    set extracted [bench::checked $voltages [bench::ports $deck $netlist $cell $instance $what] $instance $hand \
        $windows [file join $folder extracted] $what]
    if {[dict get $extracted share] > [dict get $worst share]} {
        set worst $extracted
    }
    return [list $voltages [dict get $worst share]]
}

# The deck of the schematic start: the cell's schematic netlist in place of its netlist, and the
# bench's own nodesets, of the nodes outside the cell and of its other cells, with the cell's nets
# from hand sizing in place of any of them on the same node.
proc bench::begun {deck netlist schematic cell instance hand what} {
    if {![dict size $hand]} {
        error "$what: hand sizing gives no voltage of a net of $cell"
    }
    set drawn [bench::replaced $deck $netlist $schematic $what]
    set ports [bench::ports $drawn $schematic $cell $instance $what]
    set nodes [bench::own $drawn $what]
    dict for {net value} $hand {
        dict set nodes [bench::node $net $ports $instance] $value
    }
    return [bench::started $drawn $nodes $what]
}

# The deck's node of a net of the cell: the deck's node on a port, or the net under the instance.
proc bench::node {net ports instance} {
    set net [string toupper $net]
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    return [string tolower "$instance.$net"]
}

# The bench's own nodesets, as a dict of node to value as the deck writes it, an expression in braces
# or a number. A nodeset statement that holds anything else fails.
proc bench::own {deck what} {
    set pair {[vV]\(([^()\s]+)\)\s*=\s*(\{[^{}]*\}|[^\s{}]+)}
    set nodes {}
    foreach statement [regexp -all -inline -line {^\.nodeset\s.*(?:\n\+.*)*$} $deck] {
        set text [string range [regsub -all {\n\+} $statement " "] 8 end]
        if {[string trim [regsub -all $pair $text ""]] ne ""} {
            error "$what: the bench's nodeset '[string trim $statement]' does not parse"
        }
        foreach {- node value} [regexp -all -inline $pair $text] {
            dict set nodes [string tolower $node] $value
        }
    }
    return $nodes
}

# The deck's node on each port of the cell, as a dict of the port in capitals to the node.
proc bench::ports {deck netlist cell instance what} {
    if {![file isfile $netlist]} {
        error "$what: there is no netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$what: $netlist has no subcircuit $cell"
    }
    if {![regexp -nocase -line "^$instance\\s+(.*)\\s+$cell\\s*\$" $deck -> nodes]} {
        error "$what: the deck has no instance $instance of $cell"
    }
    if {[llength $ports] != [llength $nodes]} {
        error "$what: $instance has [llength $nodes] nodes and $cell of $netlist [llength $ports] ports"
    }
    set result {}
    foreach port $ports node $nodes {
        dict set result [string toupper $port] [string tolower $node]
    }
    return $result
}

# The deck with its include of one netlist turned into an include of another.
proc bench::replaced {deck netlist replacement what} {
    set included ".include \"[file normalize $netlist]\"\n"
    if {[string first $included $deck] < 0} {
        error "$what: the deck does not include $netlist"
    }
    return [string map [list $included ".include \"[file normalize $replacement]\"\n"] $deck]
}

# The node voltages of the deck's operating point. Gmin stepping can also end with a node off the
# rails, as the held bench with M1' doubled did at tt_hot_1v62_high, MID at -5e8 V. So a solve off the
# rails is taken again in the folder source_stepping with gmin stepping off, which sends ngspice to
# source stepping, and that solve must hold the rails.
proc bench::solved {deck folder what} {
    if {![catch {bench::solve $deck $folder "" $what} voltages options]} {
        return $voltages
    }
    if {[dict get $options -errorcode] ne {BENCH RAILS}} {
        return -options $options $voltages
    }
    return [bench::solve $deck [file join $folder source_stepping] "option gminsteps=0\n" $what]
}

proc bench::solve {deck folder options what} {
    file delete [file join $folder start.ic]
    ngspice::run $folder [bench::control $deck "set num_threads=1\n${options}op\nwrnodev start.ic" $what] $what $bench::init
    return [bench::written [file join $folder start.ic] $what]
}

proc bench::written {path what} {
    if {![file isfile $path]} {
        error "$what: ngspice wrote no node voltages to $path"
    }
    return [bench::voltages [ngspice::checked $path $what] $path $what]
}

# Each node of the cell's subcircuit in netlist, as the deck's instance of it names it, with the
# schematic solution's voltage of its net: the net inside the cell, or the deck's node on the cell's
# port. The ports themselves are the deck's nodes, and a node whose net the solution lacks is left
# out.
proc bench::mapped {voltages deck netlist cell instance what} {
    set outside [bench::ports $deck $netlist $cell $instance $what]
    set instance [string tolower $instance]

    set mapped {}
    foreach item [bench::subcircuit $netlist $cell $what] {
        foreach token [lrange [regexp -all -inline {\S+} [lindex $item 1]] 1 end] {
            if {[string first = $token] >= 0} {
                break
            }
            if {[dict exists $outside [string toupper $token]]} {
                continue
            }
            set net [bench::net $token]
            set source [expr {[dict exists $outside $net] ? [dict get $outside $net] : [string tolower "$instance.$net"]}]
            if {[dict exists $voltages $source]} {
                dict set mapped [string tolower "$instance.$token"] [dict get $voltages $source]
            }
        }
    }
    return $mapped
}

# DISTANCE FROM HAND SIZING
# Each net of the cell with a hand voltage, as a dict of the net to the node of the solution that lies
# farthest from it, that node's voltage and its distance. A net's nodes are the deck's node on its port
# and every piece of it under the instance. A net that the solution lacks fails, and so does a hand
# voltage that is not a number.
proc bench::distances {voltages ports instance hand what} {
    set inside [string tolower $instance].
    set pieces {}
    foreach node [dict keys $voltages] {
        if {[string first $inside $node] == 0} {
            dict lappend pieces [bench::net [string range $node [string length $inside] end]] $node
        }
    }
    set result {}
    dict for {net value} $hand {
        set net [string toupper $net]
        set expected [ngspice::number $value "hand sizing's voltage of $net" $what]
        set nodes [expr {[dict exists $pieces $net] ? [dict get $pieces $net] : {}}]
        if {[dict exists $ports $net] && [dict exists $voltages [dict get $ports $net]]} {
            lappend nodes [dict get $ports $net]
        }
        if {![llength $nodes]} {
            error "$what: the solution holds no node of net $net"
        }
        set farthest {}
        foreach node $nodes {
            set voltage [dict get $voltages $node]
            set distance [expr {abs($voltage - $expected)}]
            if {$farthest eq "" || $distance > [dict get $farthest distance]} {
                set farthest [dict create node $node voltage $voltage hand $expected distance $distance]
            }
        }
        dict set result $net $farthest
    }
    return $result
}

# The distances against their nets' windows. Returns the net whose distance takes the largest share of
# its window, as a dict of net, share and its row of the distances. A net without a window, or with a
# window that is not a positive number, fails.
proc bench::within {distances windows what} {
    set worst {}
    dict for {net row} $distances {
        if {![dict exists $windows $net]} {
            error "$what: net $net has no window"
        }
        set window [ngspice::number [dict get $windows $net] "the window of net $net" $what]
        if {$window <= 0} {
            error "$what: the window of net $net is $window V, not above zero"
        }
        set share [expr {[dict get $row distance] / $window}]
        if {$worst eq "" || $share > [dict get $worst share]} {
            set worst [dict merge $row [dict create net $net share $share window $window]]
        }
    }
    if {$worst eq ""} {
        error "$what: there is no distance to hold to a window"
    }
    return $worst
}

# The distances of a solution with their windows, written to distances.txt in folder. Returns the
# worst share of a window (bench::within).
proc bench::checked {voltages ports instance hand windows folder what} {
    set distances [bench::distances $voltages $ports $instance $hand $what]
    set worst [bench::within $distances $windows $what]
    set lines [list "net node voltage hand distance window"]
    dict for {net row} $distances {
        lappend lines [format "%s %s %.6g %.6g %.6g %.6g" $net [dict get $row node] [dict get $row voltage] \
            [dict get $row hand] [dict get $row distance] [dict get $windows $net]]
    }
    ngspice::write [file join $folder distances.txt] [join $lines \n]\n
    return $worst
}

# The node voltages that ngspice's wrnodev wrote. A line that is neither a comment nor a node voltage
# fails, and so does a node outside the rails, since only a false operating point puts one there.
proc bench::voltages {text path what} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value]} {
            error "$what: '$line' of $path is not a node voltage"
        }
        dict set values $node [ngspice::number $value "node $node of $path" $what]
    }
    if {[dict size $values] == 0} {
        error "$what: $path holds no node voltage"
    }
    if {![dict exists $values vdd]} {
        error "$what: $path holds no VDD"
    }
    set supply [dict get $values vdd]
    dict for {node value} $values {
        if {$value < -0.1 || $value > $supply + 0.1} {
            return -code error -errorcode {BENCH RAILS} "$what: node $node of $path sits at $value V, off the rails of 0 and $supply V"
        }
    }
    return $values
}

proc bench::nodesets {voltages} {
    return [join [lmap {node value} $voltages {string cat ".nodeset v($node)=$value"}] \n]
}

# The deck with its control section's body replaced.
proc bench::control {deck body what} {
    set begin [string first "\n.control" $deck]
    set end [string last "\n.endc" $deck]
    if {$begin < 0 || $end < $begin} {
        error "$what: the bench has no control section"
    }
    return "[string range $deck 0 [expr {$begin - 1}]]\n.control\n[string trim $body \n][string range $deck $end end]"
}

# The deck with nodesets of the node voltages in place of its own. A node that an independent voltage
# source ties to ground takes none, since the source fixes it, and in KLU a nodeset on a node that
# only sources touch fails for want of a matrix element.
proc bench::started {deck voltages what} {
    set cut [regsub -all -line {^\.nodeset\s.*(\n\+.*)*$} $deck "" deck]
    if {$cut == 0} {
        error "$what: the bench sets no nodeset to replace"
    }
    set begin [string first "\n.control" $deck]
    if {$begin < 0} {
        error "$what: the bench has no control section"
    }
    foreach {line node} [regexp -all -inline -line {^[Vv]\S*\s+(\S+)\s+0\s} $deck] {
        dict unset voltages [string tolower $node]
    }
    return "[string range $deck 0 $begin][bench::nodesets $voltages][string range $deck $begin end]"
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

# HAND FIGURES OF A CORNER
# The figures of keys at the corner, as numbers, from figures, hand sizing's points that points_path
# holds. A key that the corner lacks, or a figure that is not a number, fails.
proc bench::hand_figures {figures points_path corner keys what} {
    set result {}
    foreach key $keys {
        if {![dict exists $figures $corner $key]} {
            error "$what: hand sizing gives no $key for corner $corner in $points_path"
        }
        dict set result $key [ngspice::number [dict get $figures $corner $key] "$points_path ${corner}($key)" $what]
    }
    return $result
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
