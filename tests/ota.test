source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project characterise ota.tcl]

set program [file join $project characterise ota.tcl]
set bench [file join $project build bench ota_bench.spice]
set schematic [file join $project build netlist ota.spice]
set points_file [file join $project build sizing points.tcl]
set sizes_file [file join $project sizing sizes.tcl]
set runs [file join $project build decks ota]
# PARAMETERS
test ota-1.1 {the parameters of a corner come from the sizes source and hand sizing} -body {
    set sizes [sizes::read $sizes_file]
    set params [ota::parameters $sizes_file [file join $cases ota_points.tcl] tt]
    list [dict get $params vtune] [expr {[dict get $params vref] == [dict get $sizes bias vref]}] \
        [expr {[dict get $params ibias] == [dict get $sizes ota ibias]}]
} -result {1.29169 1 1}

test ota-1.2 {a corner without VTUNE fails} -body {
    ota::parameters $sizes_file [file join $cases ota_points.tcl] nocorner
} -returnCodes error -match glob -result {ota: hand sizing gives no vtune for corner nocorner in *ota_points.tcl}

test ota-1.3 {a VTUNE that is not a number fails} -body {
    ota::parameters $sizes_file [file join $cases ota_points.tcl] ff_hot
} -returnCodes error -match glob -result {ota: *ff_hot(vtune) has '1.21x', not a number}

# TRANSISTORS
test ota-2.1 {the cell's transistors, without its dummy, its passives and other subcircuits} -body {
    ota::transistors [file join $cases ota_cell.spice] ota
} -result {{instance {xm1[1]} device pfet_01v8} {instance {xmsn[0]} device nfet_01v8}}

test ota-2.5 {a dummy on two pieces of one net is left out, and nets that only begin alike are two} -body {
    ota::transistors [file join $cases ota_cell_pieces.spice] ota
} -result {{instance x0 device pfet_01v8} {instance x2 device pfet_01v8}}

test ota-2.6 {the start-up's transistors on START, or on a piece of it, are left out, and a net that only begins alike counts} -body {
    ota::transistors [file join $cases ota_cell_startup.spice] ota
} -result {{instance xmnh device nfet_01v8}}

test ota-2.2 {a netlist without the cell fails} -body {
    ota::transistors [file join $cases ota_cell.spice] nocell
} -returnCodes error -match glob -result {ota: *ota_cell.spice has no subcircuit nocell}

test ota-2.3 {a cell without transistors fails} -body {
    ota::transistors [file join $cases ota_no_transistor.spice] ota
} -returnCodes error -match glob -result {ota: subcircuit ota of * has no transistor}

test ota-2.4 {a missing netlist fails} -body {
    ota::transistors [file join $cases ota_missing.spice] ota
} -returnCodes error -match glob -result {ota: there is no netlist *ota_missing.spice}

# MARGINS
set two {{instance xa device nfet_01v8} {instance xb device pfet_01v8}}
set shown "device m.xdut.xa\n  vds 0.2\n  vdsat 0.12\ndevice m.xdut.xb\n  vds -0.9\n  vdsat -0.25\n"

test ota-3.1 {margins are VDS over VDSAT as magnitudes, a transistor each} -body {
    lmap row [ota::margins $shown $two] {format %.3f [dict get $row margin]}
} -result {0.080 0.650}

test ota-3.2 {a VDSAT without its VDS fails} -body {
    ota::margins "  vdsat 0.12\n" $two
} -returnCodes error -result {ota: ngspice showed a vdsat without its vds}

test ota-3.3 {fewer shown transistors than the cell has fail} -body {
    ota::margins "  vds 0.2\n  vdsat 0.12\n" $two
} -returnCodes error -result {ota: ngspice showed 1 transistors of 2}

test ota-3.4 {a shown value that is not a number fails} -body {
    ota::margins "  vds 0.2\n  vdsat ?????\n" $two
} -returnCodes error -result {ota: the shown vdsat has '?????', not a number}

foreach {number order} {5 {0.08 0.05 0.3} 6 {0.3 0.08 0.05} 7 {0.05 0.3 0.08}} {
    test ota-3.$number "the least margin of $order is 0.05" -body {
        dict get [ota::least [lmap margin $order {dict create margin $margin}]] margin
    } -result 0.05
}

test ota-3.8 {a bench without a control section fails} -body {
    ota::margin_deck "* deck\nv1 a 0 1\n.end\n" xdut $two
} -returnCodes error -result {ota: the bench has no control section}

test ota-3.9 {the listing follows the first operating point and nothing else moves} -body {
    set deck [ota::margin_deck "* deck\nv1 a 0 1\n.control\nop\necho a = 1\nop\n.endc\n.end\n" xdut $two]
    lrange [split $deck \n] 3 8
} -result {op {show m.xdut.xa.msky130_fd_pr__nfet_01v8 : vds vdsat} {show m.xdut.xb.msky130_fd_pr__pfet_01v8 : vds vdsat} {echo a = 1} op .endc}

test ota-3.10 {a control section without an operating point fails} -body {
    ota::margin_deck "* deck\n.control\nac dec 10 1 10\n.endc\n.end\nop\n" xdut $two
} -returnCodes error -result {ota: the bench's control section has no operating point}

# HAND NODES
test ota-7.1 {hand sizing's nodes of a corner, the outputs, MID and the inputs at VREF and TAIL at VDD less the tail's VSD} -body {
    set nodes [ota::hand_nodes $sizes_file [file join $cases ota_points.tcl] tt]
    list [lmap net {OUTP MID INN FOLDN VFR TAIL V1 IBIAS VBP VBPC GN VCMFB} {dict get $nodes $net}] [lsort [dict keys $nodes]]
} -result {{0.47 0.47 0.47 0.17 0.17 1.15 0.88 0.66 0.61 0.45 0.9 0.66} {FOLDN FOLDP GN GP IBIAS INN INP MID OUTN OUTP TAIL V1 VBP VBPC VCMFB VFR}}

test ota-7.2 {a corner without its nodes fails} -body {
    ota::hand_nodes $sizes_file [file join $cases ota_points.tcl] ff_hot
} -returnCodes error -match glob -result {ota: hand sizing gives no vdd for corner ff_hot in *ota_points.tcl}

test ota-7.3 {a garbled node fails} -body {
    ota::hand_nodes $sizes_file [file join $cases ota_points.tcl] ss_cold
} -returnCodes error -match glob -result {ota: *ss_cold(ota_bias_p) has '0.3O1', not a number}

test ota-7.4 {every net with a hand voltage has its window} -body {
    expr {[lsort [dict keys $ota::windows]] eq [lsort [dict keys [ota::hand_nodes $sizes_file $points_file tt]]]}
} -result 1

# START FROM HAND SIZING
set start_cell [file join $cases start_cell.spice]
proc start_deck {nodesets} {
    return "* bench\n.include \"$::start_cell\"\nV1 vdd 0 1.8\nXDUT in out vdd 0 cell\n$nodesets\n.control\nop\n.endc\n.end\n"
}

test ota-8.1 {the schematic start keeps the bench's own nodesets, continuation lines too, with the cell's hand nodes in place of any on the same node} -body {
    set deck [start_deck ".nodeset v(out)={vref} v(probe)=0.3\n+ v(xgm.gate)={(a+b)/2}"]
    regexp -all -inline -line {^\.nodeset .*$} [bench::begun $deck $start_cell $start_cell cell XDUT {OUT 0.47 MIDDLE 0.9} ota]
} -result {{.nodeset v(out)=0.47} {.nodeset v(probe)=0.3} {.nodeset v(xgm.gate)={(a+b)/2}} {.nodeset v(xdut.middle)=0.9}}

test ota-8.2 {a nodeset of the bench that does not parse fails} -body {
    bench::begun [start_deck ".nodeset v(out)=0.47 v(probe)"] $start_cell $start_cell cell XDUT {OUT 0.47} ota
} -returnCodes error -result {ota: the bench's nodeset '.nodeset v(out)=0.47 v(probe)' does not parse}

test ota-8.3 {a start without hand nodes fails} -body {
    bench::begun [start_deck ".nodeset v(out)=0.47"] $start_cell $start_cell cell XDUT {} ota
} -returnCodes error -result {ota: hand sizing gives no voltage of a net of cell}

set start_ports {IN in OUT out VDD vdd VSS 0}

test ota-8.4 {a net's distance is that of its farthest node, a piece of it or the node on its port, in either order} -body {
    set found {}
    foreach voltages {
        {vdd 1.8 out 0.47 xdut.out__3 0.54 xdut.middle__1 0.9 xdut.middle__2 0.95}
        {vdd 1.8 xdut.middle__2 0.95 xdut.middle__1 0.9 xdut.out__3 0.52 out 0.45}
    } {
        dict for {net row} [bench::distances $voltages $start_ports XDUT {MIDDLE 0.92 OUT 0.5} ota] {
            lappend found $net [dict get $row node] [format %.3f [dict get $row distance]]
        }
    }
    set found
} -result {MIDDLE xdut.middle__2 0.030 OUT xdut.out__3 0.040 MIDDLE xdut.middle__2 0.030 OUT out 0.050}

test ota-8.5 {a net that the solution lacks fails} -body {
    bench::distances {vdd 1.8 out 0.47} $start_ports XDUT {MIDDLE 0.92} ota
} -returnCodes error -result {ota: the solution holds no node of net MIDDLE}

test ota-8.6 {a garbled hand voltage fails} -body {
    bench::distances {vdd 1.8 out 0.47} $start_ports XDUT {OUT 0.4x7} ota
} -returnCodes error -result {ota: hand sizing's voltage of OUT has '0.4x7', not a number}

test ota-8.7 {a net just past its window takes more than all of it} -body {
    set worst [bench::within {OUT {node out voltage 0.5701 hand 0.47 distance 0.1001}} {OUT 0.1} ota]
    list [dict get $worst net] [expr {[dict get $worst share] > 1}]
} -result {OUT 1}

test ota-8.8 {a net just inside its window takes less than all of it} -body {
    set worst [bench::within {OUT {node out voltage 0.5699 hand 0.47 distance 0.0999}} {OUT 0.1} ota]
    list [dict get $worst net] [expr {[dict get $worst share] < 1}]
} -result {OUT 1}

test ota-8.10 {the worst net is the one with the larger share of its window, in either order} -body {
    set out {node out voltage 0.50 hand 0.47 distance 0.03}
    set tail {node xdut.tail voltage 1.10 hand 1.14 distance 0.04}
    set windows {OUT 0.04 TAIL 0.08}
    list [dict get [bench::within [dict create OUT $out TAIL $tail] $windows ota] net] \
        [dict get [bench::within [dict create TAIL $tail OUT $out] $windows ota] net] \
        [format %.2f [dict get [bench::within [dict create TAIL $tail OUT $out] $windows ota] share]]
} -result {OUT OUT 0.75}

test ota-8.11 {a window of zero, or no distance at all, fails} -body {
    set row {node out voltage 0.47 hand 0.47 distance 0.0}
    list [catch {bench::within [dict create OUT $row] {OUT 0} ota} message] $message \
        [catch {bench::within {} {OUT 0.1} ota} message] $message
} -result {1 {ota: the window of net OUT is 0.0 V, not above zero} 1 {ota: there is no distance to hold to a window}}

test ota-8.9 {a net without a window, or with a garbled one, fails} -body {
    set row {node out voltage 0.47 hand 0.47 distance 0.0}
    list [catch {bench::within [dict create OUT $row] {MID 0.1} ota} message] $message \
        [catch {bench::within [dict create OUT $row] {OUT 0.1V} ota} message] $message
} -result {1 {ota: net OUT has no window} 1 {ota: the window of net OUT has '0.1V', not a number}}

# THE BENCH'S START AT ONE CORNER
# The start deck of the OTA bench, built as the bench builds it, with the schematic as the cell's
# netlist.
proc start_at {corner} {
    set header [corner_header [file join $::runs start_$corner header.spice] $corner]
    lassign [ota::deck $::bench $::points_file $::sizes_file ota $corner $header $::schematic] deck
    return [bench::begun $deck $::schematic $::schematic ota xdut [ota::hand_nodes $::sizes_file $::points_file $corner] ota]
}

test ota-9.1 {the OTA bench's start deck at ss_cold sets the outputs, MID, the folding nodes, TAIL and the bias nodes to hand sizing's figures of the corner to six digits} -body {
    set figures [dict get [sizes::read $points_file] ss_cold]
    set vref [dict get [sizes::read $sizes_file] bias vref]
    set fold [dict get $figures ota_fold]
    set gate [dict get $figures ota_cascode_gate]
    set expected [dict create otap $vref otan $vref mid $vref xdut.foldp $fold xdut.foldn $fold \
        xdut.tail [expr {[dict get $figures vdd] - [dict get $figures ota_tail_vsd]}] xdut.vfr $fold \
        xdut.v1 [dict get $figures ota_reference] ibias [dict get $figures ota_bias_n] \
        xdut.vbp [dict get $figures ota_bias_p] xdut.vbpc [dict get $figures ota_bias_p_cascode] xdut.gp $gate xdut.gn $gate]
    set nodesets [dict create]
    set misses {}
    foreach {- node value} [regexp -all -inline -line {^\.nodeset v\(([^()]+)\)=(\S+)$} [start_at ss_cold]] {
        dict set nodesets $node $value
    }
    dict for {node value} $expected {
        if {![dict exists $nodesets $node] || [dict get $nodesets $node] ne [format %.6g $value]} {
            lappend misses $node
        }
    }
    list [dict size $expected] $misses
} -result {13 {}}

test ota-9.2 {from those nodesets the schematic start at ss_cold reaches its point without gmin stepping, within every window} -body {
    set folder [file join $runs start_ss_cold schematic]
    set voltages [bench::solved [start_at ss_cold] $folder ota]
    set worst [bench::checked $voltages [bench::ports [start_at ss_cold] $schematic ota xdut ota] xdut \
        [ota::hand_nodes $sizes_file $points_file ss_cold] $ota::windows $folder ota]
    list [regexp {gmin} [ngspice::checked [file join $folder ngspice.err] ota]] [expr {[dict get $worst share] < 1}]
} -result {0 1}

test ota-9.3 {a false point inside the rails, with the folding node at 0.6 V, takes more than its window} -body {
    set folder [file join $runs start_false]
    file mkdir $folder
    set hand [ota::hand_nodes $sizes_file $points_file ss_cold]
    set ports [bench::ports [start_at ss_cold] $schematic ota xdut ota]
    set voltages [dict create vdd 1.62]
    dict for {net value} $hand {
        dict set voltages [bench::node $net $ports xdut] $value
    }
    dict set voltages xdut.foldp 0.6
    set worst [bench::checked $voltages $ports xdut $hand $ota::windows $folder ota]
    list [dict get $worst net] [dict get $worst window] [expr {[dict get $worst share] > 1}]
} -result {FOLDP 0.08 1}

proc rails_deck {current} {
    return "* rails\nvdd vdd 0 1.8\ni1 0 x $current\nr1 x 0 10k\n.control\nop\n.endc\n.end\n"
}

test ota-9.4 {a solve off the rails is taken again with gmin stepping off, and fails when that one is off the rails too} -body {
    set folder [file join $runs start_rails_off]
    file delete -force $folder
    set failed [catch {bench::solved [rails_deck 1m] $folder ota} message]
    set channel [open [file join $folder source_stepping deck.sp] r]
    set deck [read $channel]
    close $channel
    list $failed [string match "ota: node x of *source_stepping/start.ic sits at 10.0 V, off the rails*" $message] \
        [regexp -line {^option gminsteps=0$} $deck]
} -result {1 1 1}

test ota-9.5 {a solve within the rails takes one try} -body {
    set folder [file join $runs start_rails_on]
    file delete -force $folder
    set voltages [bench::solved [rails_deck 0.1m] $folder ota]
    list [format %.3f [dict get $voltages x]] [file exists [file join $folder source_stepping]]
} -result {1.000 0}

test ota-9.6 {a solve that fails for another reason is not taken again} -body {
    set folder [file join $runs start_no_supply]
    file delete -force $folder
    set failed [catch {bench::solved "* no supply\ni1 0 x 0.1m\nr1 x 0 10k\n.control\nop\n.endc\n.end\n" $folder ota} message]
    list $failed [string match "*holds no VDD" $message] [file exists [file join $folder source_stepping]]
} -result {1 1 0}

# THE PROGRAM
test ota-4.1 {the program fails without sign-off's environment} -body {
    catch {exec env -u SIGNOFF_CORNER -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR \
        tclsh $program $bench $points_file $sizes_file ota 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {ota: the environment has no SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR}}

test ota-4.2 {the program fails without its cell argument and prints its usage} -body {
    catch {exec tclsh $program $bench $points_file $sizes_file 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {usage: tclsh characterise/ota.tcl BENCH POINTS SIZES CELL}}

# THE LOOP GAIN AGAINST A BROKEN LOOP
# The bench's probe gives the coupler's differential loop gain. A second deck breaks the loop at the
# OTA's inputs with a large inductor, which closes it at DC, drives the inputs differentially through
# large capacitors, and loads the summing nodes with the input pair's gate capacitance at its operating
# point in place of the inputs. Both must agree within 1 dB and 2 degrees from 1 MHz past the crossover.
proc probe_loop {header} {
    set params [ota::parameters $::sizes_file $::points_file tt]
    set deck [bench::deck "OTA bench" $header $::schematic $::bench $params ota]
    set deck [string map [list "\n.endc" "\nset wr_singlescale\nwrdata loop.txt loop_db loop_phase\n.endc"] $deck]
    set folder [file join $::runs probe]
    ngspice::run $folder $deck ota $bench::init
    return [loop_table [file join $folder loop.txt]]
}

proc loop_table {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [lmap line $lines {lrange $line 0 2}]
}

# The input pair's gate capacitance, from one operating point of the bench.
proc pair_capacitance {header} {
    set params [ota::parameters $::sizes_file $::points_file tt]
    set deck [bench::deck "OTA bench" $header $::schematic $::bench $params ota]
    set start [string first "\n.control" $deck]
    set stop [string first "\n.endc" $deck]
    set deck "[string range $deck 0 $start].control\nop\nshow m.xdut.xm1\[0\].msky130_fd_pr__pfet_01v8 : cgg\n[string range $deck [expr {$stop + 1}] end]"
    set log [ngspice::run [file join $::runs capacitance] $deck ota $bench::init]
    if {![regexp -line {^\s*cgg\s+(\S+)\s*$} $log -> cgg]} {
        error "no gate capacitance in the log"
    }
    return [expr {abs($cgg) * [dict get [sizes::read $::sizes_file] ota pair_units]}]
}

proc broken_loop {header capacitance} {
    set params [ota::parameters $::sizes_file $::points_file tt]
    set deck [bench::deck "OTA bench" $header $::schematic $::bench $params ota]
    set start [string first "\n.control" $deck]
    set stop [string first "\n.endc" $deck]
    set body [string range $deck 0 $start]
    # The OTA takes its inputs from the gates GN and GP, and the probes carry nothing.
    regsub -line {^XDUT SUMN SUMP } $body "XDUT GN GP " body
    append body "L_BREAK_N SUMN GN 1e9\nL_BREAK_P SUMP GP 1e9\n"
    append body "C_DRIVE_N GN DRIVEN 1\nC_DRIVE_P GP DRIVEP 1\n"
    append body "V_DRIVE_N DRIVEN 0 dc 0 ac 0.5\nV_DRIVE_P DRIVEP 0 dc 0 ac -0.5\n"
    append body "C_GATES_N SUMN 0 $capacitance\nC_GATES_P SUMP 0 $capacitance\n"
    append body ".control\nset num_threads=1\nop\nac dec 40 10 10g\n"
    append body "let loop = -(v(sumn)-v(sump))/(v(gn)-v(gp))\nlet loop_db = db(loop)\nlet loop_phase = 180*cph(loop)/pi\n"
    append body "set wr_singlescale\nwrdata loop.txt loop_db loop_phase\n.endc\n.end\n"
    set folder [file join $::runs broken]
    ngspice::run $folder $body ota $bench::init
    return [loop_table [file join $folder loop.txt]]
}

test ota-5.1 {the probe's loop gain agrees with a broken loop within 1 dB and 2 degrees at tt} -body {
    set header [typical_header [file join $runs header_tt.spice]]
    set probe [probe_loop $header]
    set broken [broken_loop $header [pair_capacitance $header]]
    set crossover {}
    foreach row $probe {
        if {[lindex $row 1] < 0} {
            set crossover [lindex $row 0]
            break
        }
    }
    set misses {}
    set worst_db 0.0
    set worst_degrees 0.0
    foreach one $probe two $broken {
        lassign $one frequency db phase
        if {$frequency < 1e6 || $frequency > 2 * $crossover} {
            continue
        }
        set db_error [expr {abs($db - [lindex $two 1])}]
        set degrees [expr {abs(fmod($phase - [lindex $two 2] + 540.0, 360.0) - 180.0)}]
        set worst_db [expr {max($worst_db, $db_error)}]
        set worst_degrees [expr {max($worst_degrees, $degrees)}]
        if {$db_error > 1.0 || $degrees > 2.0} {
            lappend misses [format "%.3g Hz: %.2f dB, %.2f degrees" $frequency $db_error $degrees]
        }
    }
    puts [format "ota-5.1: crossover %.1f MHz, worst difference %.3f dB and %.3f degrees from 1 MHz to twice it" \
        [expr {$crossover / 1e6}] $worst_db $worst_degrees]
    list [expr {$crossover ne ""}] $misses
} -result {1 {}}

# THE UNITY-GAIN FREQUENCY AGAINST HAND SIZING
# The load that hand sizing counts is cload, the top cell's wiring, Cf in series with Cin and the
# summing node's wiring, and the OTA's own load. A in place also carries Cf from input to output, a
# right-half-plane zero at gm over Cf, so abs(A) = gm * sqrt(1 + (w Cf / gm)^2) / (w C) is 1 at
# w = gm / sqrt(C^2 - Cf^2).
test ota-5.2 {the bench's unity-gain frequency agrees with gm over the counted load and Cf within 20 % at tt} -body {
    set header [typical_header [file join $runs header_tt.spice]]
    set values [bench::values [ota::measure $bench $points_file $sizes_file ota tt $header $schematic \
        [file join $runs typical]] ota]
    set point [dict get [sizes::read $points_file] tt]
    set plan [sizes::read [file join $project sizing plan.tcl]]
    set sizes [sizes::read $sizes_file]
    set cf [dict get $point c1]
    set cin [expr {[dict get $plan choice cin] * [dict get $point capacitance] + [dict get $sizes ota top_summing_load]}]
    set load [expr {2.5e-13 + [dict get $sizes ota top_output_load] + $cf * $cin / ($cf + $cin) \
        + [dict get $plan choice ota_self_load]}]
    set hand [expr {[dict get $point pair_gm] / (2 * acos(-1) * sqrt($load ** 2 - $cf ** 2)) / 1e6}]
    set ratio [expr {[dict get $values ugf_mhz] / $hand}]
    puts [format "ota-5.2: %.1f MHz in the bench against %.1f MHz by hand (load %.0f fF, Cf %.0f fF), ratio %.3f" \
        [dict get $values ugf_mhz] $hand [expr {1e15 * $load}] [expr {1e15 * $cf}] $ratio]
    expr {$ratio > 0.8 && $ratio < 1.2}
} -result 1

# THE COMMON-MODE LOOP
# The common-mode loop runs from the outputs through the averager to the CMFB pair inside the OTA, so
# the bench's probes cannot break it. A copy of the schematic netlist takes the CMFB pair's gates off
# the midpoint onto a net of their own, and a probe between the two gives the loop gain by the same
# two injections as the bench's.
proc common_mode_margin {corner} {
    set folder [file join $::runs common_mode $corner]
    file mkdir $folder
    set channel [open $::schematic r]
    set text [read $channel]
    close $channel
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^XMCA\[\d+\] CDA MID } $line]} {
            regsub {^(XMCA\[\d+\] CDA) MID } $line {\1 MID_SENSE } line
            incr count
        }
        if {[string tolower [string trim $line]] eq ".ends"} {
            lappend lines "V_CM_PROBE MID_SENSE MID dc 0 ac {cmv}" "I_CM_PROBE 0 MID dc 0 ac {cmi}"
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "no CMFB pair device on MID in $::schematic"
    }
    set netlist [file join $folder ota.spice]
    ngspice::write $netlist [join $lines \n]
    set header [corner_header [file join $folder header.spice] $corner]
    set params [ota::parameters $::sizes_file $::points_file $corner]
    set deck [bench::deck "OTA bench" $header $netlist $::bench $params ota]
    set start [string first "\n.control" $deck]
    set stop [string first "\n.endc" $deck]
    set body "[string range $deck 0 $start].param cmv=0 cmi=0\n"
    append body ".control\nset num_threads=1\nop\n"
    append body "alterparam cmv = 1\nreset\nac dec 40 1 1g\nalterparam cmv = 0\nalterparam cmi = 1\nreset\nac dec 40 1 1g\n"
    append body "let tv = -ac1.v(mid)/ac1.v(xdut.mid_sense)\nlet ti = -(1 + ac2.i(v.xdut.v_cm_probe))/ac2.i(v.xdut.v_cm_probe)\n"
    append body "let loop = (tv*ti - 1)/(tv + ti + 2)\nlet loop_db = db(loop)\nlet loop_phase = 180*cph(loop)/pi\n"
    append body "meas ac dc_loop find loop_db at=1\nmeas ac crossover when loop_db=0\n"
    append body "meas ac crossover_phase find loop_phase when loop_db=0\nlet margin = 180 + crossover_phase\n"
    append body "let crossover_mhz = crossover/1e6\n"
    append body "echo cm_loop_db = \$&dc_loop\necho cm_crossover_mhz = \$&crossover_mhz\necho cm_pm_deg = \$&margin\n.endc\n.end\n"
    return [bench::require [bench::values [ngspice::run $folder $body ota $bench::init] ota] \
        {cm_loop_db cm_crossover_mhz cm_pm_deg} ota]
}

test ota-6.1 {the common-mode loop keeps 45 degrees of phase margin at every corner} -body {
    set misses {}
    foreach corner [dict keys $header_corners] {
        set values [common_mode_margin $corner]
        puts [format "ota-6.1: %-8s loop %.1f dB, crossover %.2f MHz, margin %.1f degrees" $corner \
            [dict get $values cm_loop_db] [dict get $values cm_crossover_mhz] [dict get $values cm_pm_deg]]
        if {[dict get $values cm_pm_deg] < 45} {
            lappend misses $corner
        }
    }
    set misses
} -result {}
