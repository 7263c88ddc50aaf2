# Runs the OTA's bench at one corner or mismatch sample and prints its figures, as the command of
# sign-off's bench "ota": tclsh characterise/ota.tcl BENCH POINTS SIZES CELL
# SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name the corner, the model header, the
# cell netlist and the run folder. CELL is the subcircuit whose transistors the operating point lists.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout lib sizes.tcl]
source [file join $here bench.tcl]

namespace eval ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {output_cm_mv offset_mv idd_ua dc_gain_db ugf_mhz pm_deg}

    # Each net's window about its hand voltage: twice the largest distance from it over the bench's 11
    # corners and 60 mismatch samples before the fourth bias sink unit, on the schematic and on the
    # extracted OTA, rounded up to 10 mV, the same for the P and N nets of a pair.
    variable windows {OUTP 0.04 OUTN 0.04 MID 0.02 INP 0.03 INN 0.03 FOLDP 0.08 FOLDN 0.08 VFR 0.05
        TAIL 0.06 V1 0.1 IBIAS 0.05 VBP 0.08 VBPC 0.11 GP 0.13 GN 0.13 VCMFB 0.07}
}

# PARAMETERS OF A CORNER
# VREF and IBIAS from the sizes source, the hand estimates of the midpoint's load and of the top cell's
# wiring on the outputs and summing nodes, and VTUNE of the corner from hand sizing, each rounded to six
# digits.
proc ota::parameters {sizes_path points_path corner} {
    set sizes [sizes::read $sizes_path]
    set bias [sizes::require $sizes bias vref]
    set ota [sizes::require $sizes ota {ibias midpoint_load top_output_load top_summing_load}]
    set vtune [dict get [bench::hand_figures [sizes::read $points_path] $points_path $corner vtune ota] vtune]
    return [dict create vref [format %.6g [dict get $bias vref]] vtune [format %.6g $vtune] \
        ibias [format %.6g [dict get $ota ibias]] c_mid [format %.6g [dict get $ota midpoint_load]] \
        c_top_output [format %.6g [dict get $ota top_output_load]] \
        c_top_summing [format %.6g [dict get $ota top_summing_load]]]
}

# HAND NODES OF A CORNER
# The voltages that hand sizing gives for the OTA's nets that set its point, as a dict of net to value:
# the outputs, MID and the inputs at VREF, the folding nodes at VFR, TAIL at VDD less the tail's VSD,
# V1, IBIAS, VBP, VBPC and the cascodes' gates, and VCMFB at the sink units' gate, where the CMFB
# balances. Each is rounded to six digits.
proc ota::hand_nodes {sizes_path points_path corner} {
    set vref [dict get [sizes::require [sizes::read $sizes_path] bias vref] vref]
    set point [bench::hand_figures [sizes::read $points_path] $points_path $corner \
        {vdd ota_tail_vsd ota_fold ota_reference ota_bias_n ota_bias_p ota_bias_p_cascode ota_cascode_gate} ota]
    dict with point {}
    set nodes [dict create OUTP $vref OUTN $vref MID $vref INP $vref INN $vref FOLDP $ota_fold FOLDN $ota_fold \
        VFR $ota_fold TAIL [expr {$vdd - $ota_tail_vsd}] V1 $ota_reference IBIAS $ota_bias_n VBP $ota_bias_p \
        VBPC $ota_bias_p_cascode GP $ota_cascode_gate GN $ota_cascode_gate VCMFB $ota_bias_n]
    return [dict map {net value} $nodes {format %.6g $value}]
}

# TRANSISTORS OF THE CELL
# The instance and model of every transistor of the subcircuit. A dummy, whose drain and source share a
# net, is left out, also where they sit on two pieces of the net. So is a transistor with a terminal on
# START, the start-up's node: once the branch runs, MUS holds START a few mV over VSS in the triode
# region and MUK is off, by design.
proc ota::transistors {netlist cell} {
    set result {}
    foreach item [bench::subcircuit $netlist $cell ota] {
        set words [regexp -all -inline {\S+} [lindex $item 1]]
        if {![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__([np]fet_01v8\w*)$} $model -> device]} {
            continue
        }
        lassign [lrange $words 1 3] drain gate source
        if {[bench::net $drain] eq [bench::net $source] || "START" in [lmap node [list $drain $gate $source] {bench::net $node}]} {
            continue
        }
        lappend result [dict create instance [string tolower [lindex $words 0]] device $device]
    }
    if {![llength $result]} {
        error "ota: subcircuit $cell of $netlist has no transistor"
    }
    return $result
}

# MARGIN LISTING
# The bench with lines after the first operating point of its control section that show VDS and VDSAT
# of every transistor of the cell instance, so that one run gives the figures and the margins.
proc ota::margin_deck {deck instance transistors} {
    set start [string first "\n.control" $deck]
    set stop [string first "\n.endc" $deck]
    if {$start < 0 || $stop < $start} {
        error "ota: the bench has no control section"
    }
    if {![regexp -indices -start $start -line {^op\s*$} $deck found] || [lindex $found 0] > $stop} {
        error "ota: the bench's control section has no operating point"
    }
    set shown ""
    foreach transistor $transistors {
        append shown "show m.$instance.[dict get $transistor instance].msky130_fd_pr__[dict get $transistor device] : vds vdsat\n"
    }
    set end [expr {[lindex $found 1] + 1}]
    return "[string range $deck 0 $end]$shown[string range $deck [expr {$end + 1}] end]"
}

# MARGINS
# The VDS and VDSAT that ngspice shows for each transistor in turn, as magnitudes, and VDS less VDSAT.
# Every transistor must have one block of each.
proc ota::margins {log transistors} {
    set rows {}
    set vds {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            continue
        }
        lassign $words key value
        if {$key eq "vds"} {
            set vds [ngspice::number $value "the shown vds" ota]
        } elseif {$key eq "vdsat"} {
            if {$vds eq ""} {
                error "ota: ngspice showed a vdsat without its vds"
            }
            set vdsat [ngspice::number $value "the shown vdsat" ota]
            lappend rows [list [expr {abs($vds)}] [expr {abs($vdsat)}]]
            set vds {}
        }
    }
    if {[llength $rows] != [llength $transistors]} {
        error "ota: ngspice showed [llength $rows] transistors of [llength $transistors]"
    }
    set result {}
    foreach transistor $transistors row $rows {
        lassign $row vds vdsat
        lappend result [dict merge $transistor [dict create vds $vds vdsat $vdsat margin [expr {$vds - $vdsat}]]]
    }
    return $result
}

# The least margin, as a dict of the transistor's row.
proc ota::least {rows} {
    if {![llength $rows]} {
        error "ota: there is no margin to take the least of"
    }
    set least [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row margin] < [dict get $least margin]} {
            set least $row
        }
    }
    return $least
}

# DECK OF A CORNER
# The bench at the corner with the listing of the cell's margins, and the cell's transistors.
proc ota::deck {bench points_path sizes_path cell corner header netlist} {
    set params [ota::parameters $sizes_path $points_path $corner]
    set deck [bench::deck "OTA bench" $header $netlist $bench $params ota]
    set transistors [ota::transistors $netlist $cell]
    return [list [ota::margin_deck $deck xdut $transistors] $transistors]
}

# ONE RUN
# The bench's figures and the least VDS over VDSAT in mV, as lines "name = number". The margin of every
# transistor goes to margins.txt in the folder. The bench starts from the schematic solution, and that
# from hand sizing's voltages of the OTA's nets (bench::start), since from its own nodesets the
# extracted OTA's operating point has ended on a false state after gmin stepping (sample 10 at
# ff_hot_1v62_high, outputs at 1.7 V). start_window_pct is the largest share of its window that a net
# of the OTA took in the start.
proc ota::measure {bench points_path sizes_path cell corner header netlist folder} {
    variable figures
    variable root
    variable windows
    lassign [ota::deck $bench $points_path $sizes_path $cell $corner $header $netlist] deck transistors
    set schematic [file join $root build netlist $cell.spice]
    set hand [ota::hand_nodes $sizes_path $points_path $corner]
    lassign [bench::start $deck [file join $folder start] ota $netlist $schematic $cell xdut $hand $windows] \
        voltages share
    set deck [bench::started $deck $voltages ota]
    set log [ngspice::run [file join $folder bench] $deck ota $bench::init]
    set values [bench::require [bench::values $log ota] $figures ota]
    set rows [ota::margins $log $transistors]
    set lines [lmap row $rows {
        format "%-40s %9.4f %9.4f %9.4f" [dict get $row instance] [dict get $row vds] [dict get $row vdsat] [dict get $row margin]
    }]
    ngspice::write [file join $folder margins.txt] [join [concat [list "transistor vds vdsat margin"] $lines] \n]\n
    dict set values margin_mv [expr {1e3 * [dict get [ota::least $rows] margin]}]
    dict set values start_window_pct [expr {100.0 * $share}]
    return [bench::lines $values]
}

# MAIN
# Runs only when tclsh runs this file, so that the tests can source it.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main ota {tclsh characterise/ota.tcl BENCH POINTS SIZES CELL} ota::measure
}
