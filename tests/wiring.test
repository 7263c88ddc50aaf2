source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project characterise wiring.tcl]

set program [file join $project characterise wiring.tcl]
set runs [file join $project build decks wiring]
set nets {OUTP OUTN INP INN}

# The sums of the four nets of a case in fF, to six digits.
proc sums_ff {name} {
    set sums [wiring::measure_nets [file join $::cases $name] ota $::nets]
    return [lmap net $::nets {format %.6g [expr {1e15 * [dict get $sums $net]}]}]
}

# What the program prints for a netlist in sign-off's environment, and its exit status.
proc run_program {netlist args} {
    set status [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[file join $::runs header.spice] \
        SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$::runs tclsh $::program {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# CAPACITOR VALUES
test wiring-1.1 {values in each notation that Magic and SPICE write} -body {
    lmap text {3e-15 1.2f 0.5fF 3F .25p 2E-16 1.5FF 1e3a 7} {format %.6g [wiring::farads $text here]}
} -result {3e-15 1.2e-15 5e-16 3e-15 2.5e-13 2e-16 1.5e-15 1e-15 7}

test wiring-1.2 {text that is not a capacitance fails, each with its text} -body {
    lmap text {1.0.5f 3e-15x fFf -1f 1e nan 1e400} {
        catch {wiring::farads $text here} message
        set message
    }
} -result {{wiring: here has '1.0.5f', not a capacitance} {wiring: here has '3e-15x', not a capacitance}\
    {wiring: here has 'fFf', not a capacitance} {wiring: here has '-1f', not a capacitance}\
    {wiring: here has '1e', not a capacitance} {wiring: here has 'nan', not a capacitance}\
    {wiring: here has '1e400', not a finite number}}

# SUMS OF THE NETS
# OUTP: 3 + 1.2 on its piece + 0.2 to OUTN + 0.6 to MID = 5.0 fF.
# OUTN: 0.5 + 3.6 on its piece + 0.2 to OUTP + 0.5 from its piece to MID = 4.8 fF.
# INP: 2.5 + 0.1 to INN = 2.6 fF. INN: 2.4 on a continued line + 0.1 to INP + 0.15 on its piece = 2.65 fF.
test wiring-2.1 {the good cell's sums, without the first subcircuit's capacitors} -body {
    sums_ff wiring_good.spice
} -result {5 4.8 2.6 2.65}

test wiring-2.2 {pieces of a net count, in any case, and nets that only begin with its name do not} -body {
    sums_ff wiring_pieces.spice
} -result {3.5 1 1 1}

test wiring-2.3 {capacitors between pieces of one net count for none} -body {
    sums_ff wiring_same_net.spice
} -result {1 1 1 1}

test wiring-2.4 {a capacitor between two nets of interest counts for both} -body {
    set sums [wiring::sums {{OUTP OUTN__4 2e-15} {OUTP VSS 1e-15} {OUTN VSS 3e-15} {INP VSS 1e-15} {INN VSS 1e-15}} \
        $nets "the list"]
    lmap net $nets {format %.6g [expr {1e15 * [dict get $sums $net]}]}
} -result {3 5 1 1}

# MISMATCH
# The row's limit is 2 %, so both pairs are tried just under and just over it, each pair with P the
# larger in one file and N in the other.
test wiring-3.1 {the good cell from the command line} -body {
    run_program [file join $cases wiring_good.spice] ota
} -result {0 {outp_ff = 5
outn_ff = 4.8
inp_ff = 2.6
inn_ff = 2.65
output_mismatch_pct = 4
input_mismatch_pct = 1.8867925}}

test wiring-3.2 {P and N exchanged give the same mismatches} -body {
    set good [bench::values [lindex [run_program [file join $cases wiring_good.spice] ota] 1] wiring]
    set swapped [bench::values [lindex [run_program [file join $cases wiring_swapped.spice] ota] 1] wiring]
    list [dict get $swapped outp_ff] [dict get $swapped outn_ff] \
        [expr {[dict get $good output_mismatch_pct] == [dict get $swapped output_mismatch_pct]}] \
        [expr {[dict get $good input_mismatch_pct] == [dict get $swapped input_mismatch_pct]}]
} -result {4.8 5.0 1 1}

test wiring-3.3 {both pairs just under 2 %} -body {
    set values [bench::values [lindex [run_program [file join $cases wiring_under.spice] ota] 1] wiring]
    list [format %.4f [dict get $values output_mismatch_pct]] [format %.4f [dict get $values input_mismatch_pct]]
} -result {1.9800 1.9900}

test wiring-3.4 {both pairs just over 2 %} -body {
    set values [bench::values [lindex [run_program [file join $cases wiring_over.spice] ota] 1] wiring]
    list [format %.4f [dict get $values output_mismatch_pct]] [format %.4f [dict get $values input_mismatch_pct]]
} -result {2.0200 2.0100}

test wiring-3.5 {the mismatch does not depend on the order} -body {
    lmap pair {{5.0 4.9} {4.9 5.0} {2.0 2.0}} {format %.9f [wiring::mismatch {*}$pair]}
} -result {2.000000000 2.000000000 0.000000000}

test wiring-3.6 {two nets without capacitance have no mismatch} -body {
    wiring::mismatch 0.0 0.0
} -returnCodes error -result {wiring: there is no capacitance to take a mismatch of}

# FAULTS OF THE NETLIST
test wiring-4.1 {a missing netlist} -body {
    wiring::measure_nets [file join $cases wiring_no_such.spice] ota $nets
} -returnCodes error -match glob -result {wiring: there is no netlist */wiring_no_such.spice}

test wiring-4.2 {a netlist without the subcircuit} -body {
    wiring::measure_nets [file join $cases wiring_good.spice] accoupler $nets
} -returnCodes error -match glob -result {wiring: */wiring_good.spice has no subcircuit accoupler}

test wiring-4.3 {a subcircuit without its end} -body {
    set path [file join $runs no_end.spice]
    file mkdir $runs
    ngspice::write $path ".subckt ota OUTP OUTN INP INN\nCw0 OUTP 0 1f\n"
    wiring::measure_nets $path ota $nets
} -returnCodes error -match glob -result {wiring: subcircuit ota of */no_end.spice has no .ends}

test wiring-4.4 {a garbled value} -body {
    wiring::measure_nets [file join $cases wiring_garbled.spice] ota $nets
} -returnCodes error -match glob -result {wiring: */wiring_garbled.spice:4 has '1.0.5f', not a capacitance}

test wiring-4.5 {a capacitor line that does not parse} -body {
    wiring::measure_nets [file join $cases wiring_unparsed.spice] ota $nets
} -returnCodes error -match glob -result {wiring: */wiring_unparsed.spice:4 does not parse as a capacitor: Cw1 OUTN VSS 1f m=2}

test wiring-4.6 {a net with a resistor but no capacitor} -body {
    wiring::measure_nets [file join $cases wiring_no_capacitor.spice] ota $nets
} -returnCodes error -match glob -result {wiring: subcircuit ota of */wiring_no_capacitor.spice has no capacitor on INN}

# THE PROGRAM
test wiring-5.1 {the program exits with 1 and the message on a missing netlist} -body {
    run_program [file join $cases wiring_no_such.spice] ota
} -match glob -result {1 {wiring: there is no netlist */wiring_no_such.spice}}

test wiring-5.2 {the program exits with 1 on a net without a capacitor} -body {
    run_program [file join $cases wiring_no_capacitor.spice] ota
} -match glob -result {1 {wiring: subcircuit ota of * has no capacitor on INN}}

test wiring-5.3 {the program fails without sign-off's environment} -body {
    catch {exec env -u SIGNOFF_CORNER -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR \
        tclsh $program ota 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {wiring: the environment has no SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR}}

test wiring-5.4 {the program fails without its cell argument and prints its usage} -body {
    run_program [file join $cases wiring_good.spice]
} -result {2 {usage: tclsh characterise/wiring.tcl CELL}}

# THE SUMS AGAINST AN AC MEASUREMENT
# ngspice drives one net at 1 V and holds every other at AC ground, and the capacitance on the net is
# the imaginary part of its source's current over 2 pi f. The nets here are the groups of nodes that
# resistors join, found apart from the reader's rule on names, so a piece counted twice, a net swapped
# or a factor of 2 shows as a difference.
proc resistor_groups {lines} {
    set parent [dict create]
    foreach item $lines {
        set words [regexp -all -inline {\S+} [string tolower [lindex $item 1]]]
        if {![regexp {^[rc]} [lindex $words 0]]} {
            continue
        }
        foreach node [lrange $words 1 2] {
            if {$node ne "0" && ![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        if {[string index [lindex $words 0] 0] eq "r" && "0" ni [lrange $words 1 2]} {
            set roots [lmap node [lrange $words 1 2] {group_root $parent $node}]
            dict set parent [lindex $roots 0] [lindex $roots 1]
        }
    }
    return [dict map {node root} $parent {group_root $parent $node}]
}

proc group_root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# The subcircuit's resistors and capacitors at the top level, a source on each group of nodes, and
# one AC run a driven net. Each source sits on the net's own node where the group has it.
proc ac_deck {path cell driven frequency} {
    set lines [lsearch -all -inline -regexp -index 1 [bench::subcircuit $path $cell wiring] {^\s*[RrCc]}]
    set groups [resistor_groups $lines]
    set sources [dict create]
    foreach net [lmap net $driven {string tolower $net}] {
        if {![dict exists $groups $net]} {
            error "no node $net in $path"
        }
        dict set sources [dict get $groups $net] $net
    }
    foreach {node root} $groups {
        if {![dict exists $sources $root]} {
            dict set sources $root $node
        }
    }

    set text "* wiring of $cell in AC\n[join [lmap item $lines {lindex $item 1}] \n]\n"
    set names [dict create]
    set index 0
    dict for {root node} $sources {
        incr index
        append text "v$index $node 0 dc 0 ac 0\n"
        dict set names $node v$index
    }
    append text ".control\nset num_threads=1\n"
    foreach net $driven {
        set source [dict get $names [string tolower $net]]
        append text "alter $source acmag = 1\nac lin 1 $frequency $frequency\n"
        append text "let ac_[string tolower $net]_ff = -imag($source#branch) / (2 * pi * $frequency) * 1e15\n"
        append text "print ac_[string tolower $net]_ff\nalter $source acmag = 0\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Each net's capacitance by the reader and in AC, in fF, and the nets on which they differ by more
# than 1 %.
proc compare_ac {path cell driven folder} {
    set sums [wiring::measure_nets $path $cell $driven]
    set log [ngspice::run $folder [ac_deck $path $cell $driven 1e3] wiring]
    set values [bench::values $log wiring]
    set rows {}
    set misses {}
    foreach net $driven {
        set read [expr {1e15 * [dict get $sums $net]}]
        set measured [dict get $values ac_[string tolower $net]_ff]
        lappend rows [format "%s %.4f %.4f" $net $read $measured]
        if {abs($measured / $read - 1.0) > 0.01} {
            lappend misses $net
        }
    }
    return [list $rows $misses]
}

test wiring-6.1 {the groups of nodes that resistors join} -body {
    set groups [resistor_groups [bench::subcircuit [file join $cases wiring_ac.spice] ota wiring]]
    list [expr {[dict get $groups outp__a_10_20n2] eq [dict get $groups outp]}] \
        [expr {[dict get $groups inn__a_5_7n1] eq [dict get $groups inn]}] \
        [expr {[dict get $groups outp] ne [dict get $groups outn]}] [dict exists $groups 0]
} -result {1 1 1 0}

# OUTP: 2.31 + 1.17 + 0.62 + 0.27 + 1.02 = 5.39 fF, without the 4.4 fF between its pieces.
# OUTN: 3.05 + 0.89 + 0.27 = 4.21 fF. INP: 1.93 + 0.12 + 0.33 = 2.38 fF. INN: 1.41 + 0.76 + 0.12 = 2.29 fF.
test wiring-6.2 {the sums of the AC cell by hand, by the reader and in AC at 1 kHz agree within 1 %} -body {
    lassign [compare_ac [file join $cases wiring_ac.spice] ota $nets [file join $runs ac]] rows misses
    foreach row $rows {
        puts "wiring-6.2: reader against AC in fF: $row"
    }
    list [sums_ff wiring_ac.spice] $misses
} -result {{5.39 4.21 2.38 2.29} {}}

cleanupTests
