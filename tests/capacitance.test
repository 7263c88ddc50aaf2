source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project sizing limits.tcl]
source [file join $project sizing deck.tcl]
source [file join $project characterise capacitance.tcl]

set program [file join $project characterise capacitance.tcl]
set limits_file [file join $project signoff accoupler.limits.toml]
set decks [file join $project build decks capacitance]

# The wiring cell's capacitors in fF, as first port, second port or substrate, and value.
set wiring_values {A B 1.25 A C 3.4 A D 0.47 B C 7.1 B D 2.05 C D 11.3
    A substrate 0.62 B substrate 2.9 C substrate 5.3}
set swapped_values {A B 7.1 A C 3.4 A D 0.47 B C 1.25 B D 2.05 C D 11.3
    A substrate 0.62 B substrate 2.9 C substrate 5.3}

# The result dict that a cell of these capacitors should give.
proc expected_result {ports values} {
    set result [dict create coupling {} substrate {} total {}]
    foreach port $ports {
        dict set result substrate $port 0.0
        dict set result total $port 0.0
    }
    foreach {one two value} $values {
        if {$two eq "substrate"} {
            dict set result substrate $one $value
        } else {
            dict set result coupling $one $two $value
            dict set result total $two [expr {[dict get $result total $two] + $value}]
        }
        dict set result total $one [expr {[dict get $result total $one] + $value}]
    }
    return $result
}

# The lines of the expected result that the measured one misses by more than the share, or by more
# than floor fF where the expected value is zero.
proc misses {measured expected share floor} {
    set failures {}
    foreach kind {coupling substrate total} {
        dict for {one item} [dict get $expected $kind] {
            if {$kind eq "coupling"} {
                set pairs $item
            } else {
                set pairs [list "" $item]
            }
            foreach {two value} $pairs {
                if {$kind eq "coupling"} {
                    set got [capacitance::coupling $measured $one $two]
                } else {
                    set got [dict get $measured $kind $one]
                }
                if {$value == 0 ? abs($got) > $floor : abs($got / $value - 1.0) > $share} {
                    lappend failures [string trim "$kind $one $two"]
                }
            }
        }
    }
    return $failures
}

# A kit coefficient from a line such as "+ camimc=  2.00e-15  ; Units" in a kit file.
proc kit_parameter {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no $name in $path"
    }
    return $value
}

# PORTS OF THE CELL
test capacitance-1.1 {the ports of the wiring cell in their order} -body {
    capacitance::ports [file join $cases capacitance_wiring.spice] wiring
} -result {A B C D}

test capacitance-1.2 {ports on continuation lines, up to the parameters, of the named subcircuit} -body {
    capacitance::ports [file join $cases capacitance_continued.spice] continued
} -result {OUTP OUTN SUMP SUMN VSS}

test capacitance-1.3 {a missing netlist} -body {
    capacitance::ports [file join $cases capacitance_no_such.spice] wiring
} -returnCodes error -match glob -result {capacitance: there is no netlist */capacitance_no_such.spice}

test capacitance-1.4 {a netlist without the named subcircuit} -body {
    capacitance::ports [file join $cases capacitance_wiring.spice] mim_unit
} -returnCodes error -match glob -result {capacitance: */capacitance_wiring.spice has no subcircuit mim_unit}

test capacitance-1.5 {a subcircuit without ports} -body {
    capacitance::ports [file join $cases capacitance_no_ports.spice] empty
} -returnCodes error -match glob -result {capacitance: subcircuit empty of */capacitance_no_ports.spice has no ports}

test capacitance-1.6 {two ports whose names differ only in case} -body {
    capacitance::ports [file join $cases capacitance_case_ports.spice] folded
} -returnCodes error -result {capacitance: subcircuit folded has the ports VDD and vdd, which ngspice reads as one}

# DECK AND CORNER
test capacitance-2.1 {the deck drives each port once on one thread at the corner's temperature} -body {
    lassign [sizing::corners $limits_file] limits_kit limits_corners
    set deck [capacitance::deck $limits_kit [sizing::corner $limits_corners tt_hot] [file join $cases capacitance_wiring.spice] \
        wiring {A B C D}]
    list [regexp -all -line {^alter v[1-4] acmag = 1$} $deck] [regexp -all -line {^ac lin 1 1e6 1e6$} $deck] \
        [regexp -all -line {^set num_threads=1$} $deck] [regexp -all -line {^\.temp 125$} $deck] \
        [regexp -all -line {^xcell port1 port2 port3 port4 wiring$} $deck]
} -result {4 4 1 1 1}

test capacitance-2.2 {a corner that is not in the limits file} -body {
    capacitance::measure [file join $cases capacitance_wiring.spice] wiring $limits_file xx_hot [file join $decks no_corner]
} -returnCodes error -match glob -result {capacitance: corner xx_hot is not in */accoupler.limits.toml}

test capacitance-2.3 {a kit that is not on this machine} -body {
    capacitance::measure [file join $cases capacitance_wiring.spice] wiring [file join $cases limits_nokit.toml] tt \
        [file join $decks nokit]
} -returnCodes error -result {sizing: kit nokit is not on this machine}

# NGSPICE RUN
test capacitance-3.1 {ngspice stops on a deck with an unknown subcircuit} -body {
    capacitance::run [file join $decks unknown_cell] "* unknown cell\nxcell port1 0 nosuch\n.end\n"
} -returnCodes error -match glob -result {capacitance: ngspice failed, see */unknown_cell/ngspice.log and */unknown_cell/ngspice.err}

test capacitance-3.2 {ngspice prints an error but exits with zero} -body {
    capacitance::run [file join $decks no_vector] \
        "* no vector\nv1 port1 0 dc 0 ac 1\nr1 port1 0 1k\n.control\nset num_threads=1\nac lin 1 1e6 1e6\nwrdata currents.txt v9#branch\n.endc\n.end\n"
} -returnCodes error -match glob -result {capacitance: ngspice reported 'Error: no such vector v9#branch', see */no_vector/ngspice.err}

# The diode's operating point needs gmin stepping, whose notes ngspice writes on standard error.
set stepped "* stepped\nv1 a 0 1\nr1 a b 1k\nd1 b 0 dmod\n.model dmod d\n.option noopiter\n.control\nop\necho value = 1\n.endc\n.end\n"

test capacitance-3.5 {notes on standard error stay out of the output that the caller reads} -body {
    set text [ngspice::run [file join $decks stepped] $stepped capacitance]
    set channel [open [file join $decks stepped ngspice.err] r]
    set errors [read $channel]
    close $channel
    list [regexp -line {^value = 1$} $text] [string match *gmin* $text] [string match {*Note: Starting dynamic gmin stepping*} $errors]
} -result {1 0 1}

test capacitance-3.6 {an error on standard error fails the run} -body {
    ngspice::run [file join $decks stepped_error] [string map {"echo value = 1" "echo value = 1\nwrdata values.txt v9#branch"} $stepped] capacitance
} -returnCodes error -match glob -result {capacitance: ngspice reported '*', see */stepped_error/ngspice.err}

test capacitance-3.3 {no ngspice on the path} -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $decks empty]
} -body {
    capacitance::run [file join $decks no_ngspice] "* no ngspice\n.end\n"
} -cleanup {
    set env(PATH) $saved_path
} -returnCodes error -match glob -result {capacitance: ngspice did not run: *}

# CURRENTS FROM NGSPICE
test capacitance-4.1 {the currents of two runs give the capacitances} -body {
    set rows [capacitance::currents [file join $cases capacitance_currents_good.txt] 2]
    set result [capacitance::solve {A B} $rows]
    misses $result [expected_result {A B} {A B 1 A substrate 4 B substrate 1}] 1e-6 1e-6
} -result {}

test capacitance-4.2 {a currents file that misses a run} -body {
    capacitance::currents [file join $cases capacitance_currents_one_run.txt] 2
} -returnCodes error -match glob -result {capacitance: */capacitance_currents_one_run.txt has 2 lines, not 4 for 2 ports}

test capacitance-4.3 {a currents row that is short} -body {
    capacitance::currents [file join $cases capacitance_currents_short.txt] 2
} -returnCodes error -match glob -result {capacitance: */capacitance_currents_short.txt:4 has 4 fields, not 5}

test capacitance-4.4 {a current that is not a number} -body {
    capacitance::currents [file join $cases capacitance_currents_garbled.txt] 2
} -returnCodes error -match glob -result {capacitance: */capacitance_currents_garbled.txt:4 has 'nan', not a number}

test capacitance-4.5 {no currents file} -body {
    capacitance::currents [file join $cases capacitance_currents_none.txt] 2
} -returnCodes error -match glob -result {capacitance: ngspice wrote no */capacitance_currents_none.txt}

# RESULT FILE
test capacitance-5.1 {a result file reads back as its dict} -body {
    set result [capacitance::read [file join $cases capacitance_good.txt]]
    list [capacitance::coupling $result C B] [dict get $result substrate A] [dict get $result total C] \
        [misses $result [expected_result {A B C} {A B 1.25 A C 3.4 B C 7.1 A substrate 0.62 B substrate 2.9 C substrate 5.3}] 1e-9 1e-9]
} -result {7.1 0.62 15.8 {}}

test capacitance-5.2 {a garbled result line} -body {
    capacitance::read [file join $cases capacitance_garbled.txt]
} -returnCodes error -match glob -result {capacitance: */capacitance_garbled.txt:7 does not parse: total B = 11.25}

test capacitance-5.3 {a result value that is not a number} -body {
    capacitance::read [file join $cases capacitance_not_number.txt]
} -returnCodes error -match glob -result {capacitance: */capacitance_not_number.txt:3 has '7.1.2', not a number}

test capacitance-5.4 {a short result line} -body {
    capacitance::read [file join $cases capacitance_short.txt]
} -returnCodes error -match glob -result {capacitance: */capacitance_short.txt:3 does not parse: coupling B C}

test capacitance-5.5 {a port without its substrate line} -body {
    capacitance::read [file join $cases capacitance_missing.txt]
} -returnCodes error -match glob -result {capacitance: */capacitance_missing.txt has no substrate line for B}

test capacitance-5.6 {a missing result file} -body {
    capacitance::read [file join $cases capacitance_none.txt]
} -returnCodes error -match glob -result {capacitance: there is no result file */capacitance_none.txt}

# COMMAND LINE
test capacitance-6.1 {the program exits with 1 and the message on a missing netlist} -body {
    list [catch {exec tclsh $program [file join $cases capacitance_no_such.spice] wiring $limits_file tt \
        [file join $decks no_netlist]} message] $message
} -match glob -result {1 {capacitance: there is no netlist */capacitance_no_such.spice}}

test capacitance-6.2 {the program exits with 2 on a wrong argument count} -body {
    list [catch {exec tclsh $program wiring} message] [lindex $::errorCode 2] [lindex [split $message \n] 0]
} -result {1 2 {usage: tclsh characterise/capacitance.tcl NETLIST CELL LIMITS CORNER FOLDER}}

# MEASUREMENTS WITH THE KIT
# Three runs, each of which loads the kit.
test capacitance-7.1 {the wiring cell from the command line, every value within 0.1 %} -body {
    set folder [file join $decks wiring]
    set printed [exec tclsh $program [file join $cases capacitance_wiring.spice] wiring $limits_file tt $folder]
    set channel [open [file join $folder capacitance.txt] r]
    set written [read $channel]
    close $channel
    set result [capacitance::read [file join $folder capacitance.txt]]
    list [expr {"$printed\n" eq $written}] [llength [split [string trim $written] \n]] \
        [misses $result [expected_result {A B C D} $wiring_values] 0.001 0.001] \
        [lmap name {deck.sp ngspice.log currents.txt} {file isfile [file join $folder $name]}]
} -result {1 14 {} {1 1 1}}

test capacitance-7.2 {the wiring cell with two couplings swapped, every value within 0.1 % and the swap seen} -body {
    capacitance::measure [file join $cases capacitance_wiring_swapped.spice] wiring $limits_file tt \
        [file join $decks wiring_swapped]
    set result [capacitance::read [file join $decks wiring_swapped capacitance.txt]]
    list [misses $result [expected_result {A B C D} $swapped_values] 0.001 0.001] \
        [misses $result [expected_result {A B C D} $wiring_values] 0.001 0.001]
} -result {{} {{coupling A B} {coupling B C} {total A} {total C}}}

test capacitance-7.3 {the kit's typical MiM coefficients are those of the hand value} -body {
    set models [file join $env(PDK_ROOT) sky130A libs.tech ngspice]
    list [kit_parameter [file join $models r+c res_typical__cap_typical__lin.spice] camimc] \
        [kit_parameter [file join $models r+c res_typical__cap_typical__lin.spice] cpmimc] \
        [kit_parameter [file join $models r+c res_typical__cap_typical.spice] tol_m3] \
        [kit_parameter [file join $models sky130_fd_pr__model__r+c.model.spice] m3_dw]
} -result {2.00e-15 0.19e-15 0.0 -0.025u}

test capacitance-7.4 {one 10 um MiM unit against its area and perimeter within 0.5 %} -body {
    set side [expr {10 - 0.025}]
    set hand [expr {2.00 * $side * $side + 0.19 * 4 * $side}]
    capacitance::measure [file join $cases capacitance_mim.spice] mim_unit $limits_file tt [file join $decks mim]
    set result [capacitance::read [file join $decks mim capacitance.txt]]
    set measured [capacitance::coupling $result TOP BOTTOM]
    list [format %.3f $hand] [expr {abs($measured / $hand - 1.0) < 0.005}] \
        [expr {abs([dict get $result substrate TOP]) < 0.001 && abs([dict get $result substrate BOTTOM]) < 0.001}]
} -result {206.582 1 1}

cleanupTests
