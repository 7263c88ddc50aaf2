# Runs the start-up bench at one corner and ramp and prints its figures, as the command of sign-off's
# bench "startup": tclsh characterise/startup.tcl BENCH POINTS SIZES CELL
# SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name the corner, the model header, the
# cell netlist and the run folder, and SIGNOFF_RAMP the supply's rise time, which the header also
# defines as the parameter ramp. CELL is the subcircuit whose schematic netlist the bench runs as well.
set here [file dirname [file normalize [info script]]]
source [file join $here ota.tcl]

namespace eval startup {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {output_cm_mv idd_ua}
}

# RAMP
# The supply's rise time of the run, in s, which the bench's rows give with at.
proc startup::ramp {} {
    if {![info exists ::env(SIGNOFF_RAMP)]} {
        error "startup: the run has no SIGNOFF_RAMP, which the bench's rows give with at"
    }
    set ramp [ngspice::number $::env(SIGNOFF_RAMP) SIGNOFF_RAMP startup]
    if {$ramp <= 0} {
        error "startup: SIGNOFF_RAMP is $ramp s, not above zero"
    }
    return $ramp
}

# FROM ZERO
# The bench must start from the supply at zero and nothing else, so a deck that sets a node fails.
proc startup::from_zero {deck} {
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.(nodeset|ic)\M} $line] || [regexp -nocase {^\s*\.?tran\M.*\muic\M} $line]} {
            error "startup: the deck sets a starting point in '[string trim $line]'"
        }
    }
    return $deck
}

# ONE RUN
# The bench on the extracted netlist and on the cell's schematic netlist, each from the supply ramp.
# The figures of the schematic run take the prefix schematic_.
proc startup::measure {bench points_path sizes_path cell corner header netlist folder} {
    variable figures
    variable root
    startup::ramp
    set params [ota::parameters $sizes_path $points_path $corner]
    set schematic [file join $root build netlist $cell.spice]

    set values {}
    foreach {run prefix path} [list extracted "" $netlist schematic schematic_ $schematic] {
        set deck [startup::from_zero [bench::deck "Start-up bench" $header $path $bench $params startup]]
        set log [ngspice::run [file join $folder $run] $deck startup $bench::init]
        dict for {name value} [bench::require [bench::values $log startup] $figures startup] {
            dict set values $prefix$name $value
        }
    }
    return [bench::lines $values]
}

# MAIN
# Runs only when tclsh runs this file, so that the tests can source it.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main startup {tclsh characterise/startup.tcl BENCH POINTS SIZES CELL} startup::measure
}
