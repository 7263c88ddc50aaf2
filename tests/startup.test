source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project characterise startup.tcl]

set program [file join $project characterise startup.tcl]
set bench [file join $project build bench startup_bench.spice]
set points_file [file join $project build sizing points.tcl]
set sizes_file [file join $project sizing sizes.tcl]

proc with_ramp {value script} {
    set saved [expr {[info exists ::env(SIGNOFF_RAMP)] ? [list $::env(SIGNOFF_RAMP)] : {}}]
    if {$value eq ""} {
        unset -nocomplain ::env(SIGNOFF_RAMP)
    } else {
        set ::env(SIGNOFF_RAMP) $value
    }
    set status [catch {uplevel 1 $script} result options]
    unset -nocomplain ::env(SIGNOFF_RAMP)
    if {[llength $saved]} {
        set ::env(SIGNOFF_RAMP) [lindex $saved 0]
    }
    return -options $options $result
}

# RAMP
test startup-1.1 {the ramp is the rise time that sign-off gives the run} -body {
    with_ramp 1e-05 {startup::ramp}
} -result 1e-5

test startup-1.2 {a run without a ramp fails} -body {
    with_ramp "" {startup::ramp}
} -returnCodes error -result {startup: the run has no SIGNOFF_RAMP, which the bench's rows give with at}

test startup-1.3 {a ramp that is not a number fails} -body {
    with_ramp 1e-5s {startup::ramp}
} -returnCodes error -result {startup: SIGNOFF_RAMP has '1e-5s', not a number}

test startup-1.4 {a ramp of zero fails} -body {
    with_ramp 0 {startup::ramp}
} -returnCodes error -result {startup: SIGNOFF_RAMP is 0.0 s, not above zero}

# FROM ZERO
test startup-2.1 {a deck that sets no node passes whole, its includes too} -body {
    set deck "* bench\n.include \"cell.spice\"\n.ic_file\nV1 a 0 pwl(0 0 1u 1.8)\n.control\ntran 100n 10u\n.endc\n.end\n"
    expr {[startup::from_zero $deck] eq $deck}
} -result 1

test startup-2.2 {a nodeset fails} -body {
    startup::from_zero "* bench\n.nodeset v(out)=0.47\n.end\n"
} -returnCodes error -result {startup: the deck sets a starting point in '.nodeset v(out)=0.47'}

test startup-2.3 {an initial condition fails, in capitals too} -body {
    startup::from_zero "* bench\n  .IC v(out)=0.47\n.end\n"
} -returnCodes error -result {startup: the deck sets a starting point in '.IC v(out)=0.47'}

test startup-2.4 {a transient that skips the operating point fails} -body {
    startup::from_zero "* bench\n.control\ntran 100n 10u uic\n.endc\n.end\n"
} -returnCodes error -result {startup: the deck sets a starting point in 'tran 100n 10u uic'}

# THE BENCH
test startup-3.1 {every source of the bench rises from zero at the start of the ramp, and the bench sets no node} -body {
    set lines [spice_lines $bench]
    set sources [lsearch -all -inline -regexp $lines {^[VI]}]
    list [lsort [lmap line $sources {
        expr {[regexp {^\S+ \S+ \S+ pwl\(0 0 \{ramp\} \{\w+\}\)$} $line] ? [continue] : $line}
    }]] [llength $sources] [lsearch -all -inline -regexp -nocase $lines {^\s*\.(nodeset|ic)\M|\muic\M}]
} -result {{{V_IDD VDD VDD_DUT 0}} 7 {}}

test startup-3.2 {IBIAS comes from the mirror's output, the reference from its diode, both on VDD ahead of the ammeter} -body {
    lsort [lmap line [lsearch -all -inline -regexp [spice_lines $bench] {^XMF|^XDUT}] {lrange $line 0 4}]
} -result {{XDUT SUMN SUMP OUTP OUTN} {XMFD IREF IREF VDD VDD} {XMFO IBIAS IREF VDD VDD}}

# THE PROGRAM
test startup-4.1 {the program fails without sign-off's environment} -body {
    catch {exec env -u SIGNOFF_CORNER -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR \
        tclsh $program $bench $points_file $sizes_file ota 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {startup: the environment has no SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR}}

test startup-4.2 {the program fails without its cell argument and prints its usage} -body {
    catch {exec tclsh $program $bench $points_file $sizes_file 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {usage: tclsh characterise/startup.tcl BENCH POINTS SIZES CELL}}

test startup-4.3 {a run without its ramp fails before it simulates} -body {
    set folder [file join $project build decks startup no_ramp]
    file delete -force $folder
    catch {exec env -u SIGNOFF_RAMP SIGNOFF_CORNER=tt SIGNOFF_HEADER=none SIGNOFF_NETLIST=none SIGNOFF_DIR=$folder \
        tclsh $program $bench $points_file $sizes_file ota 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0] [file exists $folder]
} -result {1 {startup: the run has no SIGNOFF_RAMP, which the bench's rows give with at} 0}

# THE FIGURES AT TT
# Once it runs, the OTA draws every unit current that IBIAS sets from VDD: the tail, both loads, both
# booster tails and the CMFB tail, MPH, MPD and the bias sink units under MPC. The start-up adds under
# a tenth of one unit. The output common mode is the OTA bench's own figure, which solves the same
# network at its operating point from an ideal IBIAS.
# The two tests share one run of the bench.
proc typical_run {} {
    if {[info exists ::typical_values]} {
        return $::typical_values
    }
    set header [typical_header [file join $::project build decks startup header_tt.spice]]
    set channel [open $header a]
    puts $channel ".param ramp=1e-6"
    close $channel
    set schematic [file join $::project build netlist ota.spice]
    set ::typical_values [with_ramp 1e-6 {
        bench::values [startup::measure $::bench $::points_file $::sizes_file ota tt $header $schematic \
            [file join $::project build decks startup typical]] startup
    }]
}

test startup-5.1 {the supply current at tt agrees with the unit currents drawn from VDD within 5 %, on both runs} -body {
    set values [typical_run]
    set ota [dict get [sizes::read $sizes_file] ota]
    set units [expr {[dict get $ota tail_units] + 2 * [dict get $ota load_units] + 2 * [dict get $ota booster_tail_units] \
        + [dict get $ota cmfb_tail_units] + 2 + [dict get $ota bias_sink_units]}]
    set hand [expr {1e6 * $units * [dict get $ota ibias]}]
    puts [format "startup-5.1: %.1f uA and %.1f uA in the bench against %d units of %.2f uA, %.1f uA" \
        [dict get $values idd_ua] [dict get $values schematic_idd_ua] $units [expr {1e6 * [dict get $ota ibias]}] $hand]
    lmap name {idd_ua schematic_idd_ua} {expr {abs([dict get $values $name] / $hand - 1) < 0.05}}
} -result {1 1}

test startup-5.2 {the output common mode at tt agrees with the OTA bench's within 1 mV} -body {
    set values [typical_run]
    set header [typical_header [file join $project build decks startup header_tt.spice]]
    set params [ota::parameters $sizes_file $points_file tt]
    set deck [bench::deck "OTA bench" $header [file join $project build netlist ota.spice] \
        [file join $project build bench ota_bench.spice] $params startup]
    set deck [bench::control $deck "op\nlet common = 1000*((v(outp)+v(outn))/2 - vref)\necho output_cm_mv = \$&common" startup]
    set ota [bench::values [ngspice::run [file join $project build decks startup ota] $deck startup $bench::init] startup]
    puts [format "startup-5.2: %.3f mV after the ramp against %.3f mV at the OTA bench's operating point" \
        [dict get $values output_cm_mv] [dict get $ota output_cm_mv]]
    expr {abs([dict get $values output_cm_mv] - [dict get $ota output_cm_mv]) < 1}
} -result 1

cleanupTests
