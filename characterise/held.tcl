# Runs the held bench at one corner or mismatch sample and prints its figures, as the command of
# sign-off's bench "held": tclsh characterise/held.tcl BENCH POINTS SIZES CELL
# SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name the corner, the model header, the
# OTA's netlist and the run folder. The Gm cell and the reference mirror come from the schematic
# netlists under build/netlist. CELL is the subcircuit whose transistors the operating point lists.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout lib sizes.tcl]
source [file join $here bench.tcl]
source [file join $here ota.tcl]

namespace eval held {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable first 0.75
    variable schematic build/netlist/ota.spice
    variable ota {ota XDUT}
    variable netlists {build/netlist/gm_cell.spice build/netlist/reference_mirror.spice}
    variable printed {vs_error_mv m101_drain_error_mv balance_mv vtune vdd drain1 drain2 drain101 idd_ua
        h0_f h0_re h0_im h1_f h1_re h1_im start_window_pct}
    variable figures {tau_held_ns vtune vs_error_mv m101_drain_error_mv source_vsd_mv margin_mv idd_ua
        balance_mv c1_ff start_window_pct}
}

# PARAMETERS OF A CORNER
# VREF, IBIAS and IREF from the sizes source, the top cell's wiring, C1 of the drawn units at the
# corner, the summing nodes' level that the N*I_R outputs see, the servo's first VF2, and starting
# points for the operating point from hand sizing: the diode drains at VREF plus the VGS of M1 and
# M2, VTUNE, the PMOS sources' gate at VDD less their VSG, and the reference mirror's gates.
proc held::parameters {sizes_path points_path corner c1} {
    set sizes [sizes::read $sizes_path]
    set bias [sizes::require $sizes bias {vref ir}]
    set ota [sizes::require $sizes ota {ibias top_output_load top_summing_load}]
    set point [bench::hand_figures [sizes::read $points_path] $points_path $corner {vgs_m1 vgs_m2 vtune vdd
        source_vsg mirror_summing_mid mirror_gate_n mirror_gate_p mirror_bias_n mirror_bias_p} held]
    set vref [dict get $bias vref]
    return [dict create vref [format %.6g $vref] ibias [format %.6g [dict get $ota ibias]] \
        iref [format %.6g [dict get $bias ir]] c1 [format %.6g $c1] \
        c_top_output [format %.6g [dict get $ota top_output_load]] \
        c_top_summing [format %.6g [dict get $ota top_summing_load]] \
        drain1_start [format %.6g [expr {$vref + [dict get $point vgs_m1]}]] \
        drain2_start [format %.6g [expr {$vref + [dict get $point vgs_m2]}]] \
        vtune_start [format %.6g [dict get $point vtune]] \
        gate_start [format %.6g [expr {[dict get $point vdd] - [dict get $point source_vsg]}]] \
        summing [format %.6g [dict get $point mirror_summing_mid]] vf2_start $held::first \
        mirror_gate_n [format %.6g [dict get $point mirror_gate_n]] \
        mirror_gate_p [format %.6g [dict get $point mirror_gate_p]] \
        mirror_bias_n [format %.6g [dict get $point mirror_bias_n]] \
        mirror_bias_p [format %.6g [dict get $point mirror_bias_p]]]
}

# C1 AT THE CORNER
# The capacitance of C1's drawn units, c1_units units of the MiM unit in parallel, from the current
# that 1 V at 1 MHz drives through them.
proc held::capacitance {header sizes_path folder} {
    set capacitor [sizes::require [sizes::read $sizes_path] capacitor {w l} {c1_units}]
    set deck "* C1 of the drawn units\n.include \"[file normalize $header]\"\nV_PROBE TOP 0 dc 0 ac 1\n"
    for {set unit 0} {$unit < [dict get $capacitor c1_units]} {incr unit} {
        append deck "XC1_$unit TOP 0 sky130_fd_pr__cap_mim_m3_1 W=[dict get $capacitor w] L=[dict get $capacitor l] MF=1\n"
    }
    append deck ".control\nac lin 1 1e6 1e6\nlet c1 = abs(imag(i(v_probe)))/(2*pi*1e6)\necho c1 = \$&c1\n.endc\n.end\n"
    set log [ngspice::run $folder $deck held $bench::init]
    set value [dict get [bench::require [bench::values $log held] c1 held] c1]
    if {$value <= 0} {
        error "held: C1 of the drawn units reads [format %.4g $value] F"
    }
    return $value
}

# POLE OF THE COUPLER
# tau from the coupler's gain H at two low frequencies. s/H = c0 + c1 s + c2 s^2 with real coefficients
# holds a first-order high-pass behind the OTA's far poles to second order in s, so the root of that
# quadratic nearest the origin is the coupler's pole. The phase at one frequency would carry the far
# poles' phase, about ten per cent of tau at 200 MHz. points is a list of {frequency real imaginary}.
proc held::pole_tau {points} {
    if {[llength $points] != 2} {
        error "held: the pole needs the gain at two frequencies, not [llength $points]"
    }
    set rows {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "held: the gain point '$point' is not a frequency, a real and an imaginary part"
        }
        lassign $point frequency real imaginary
        foreach value $point {
            if {![string is double -strict $value]} {
                error "held: the gain point '$point' holds '$value', not a number"
            }
        }
        if {$frequency <= 0} {
            error "held: the gain point '$point' has no positive frequency"
        }
        set magnitude [expr {$real * $real + $imaginary * $imaginary}]
        if {$magnitude == 0} {
            error "held: the gain at [format %.4g $frequency] Hz is zero"
        }
        set omega [expr {2 * acos(-1) * $frequency}]

        # s/H with s = j omega
        lappend rows [list $omega [expr {$omega * $imaginary / $magnitude}] [expr {$omega * $real / $magnitude}]]
    }
    set rows [lsort -real -index 0 $rows]
    lassign [lindex $rows 0] low low_real low_imaginary
    lassign [lindex $rows 1] high high_real high_imaginary
    if {$high == $low} {
        error "held: the two gain points share one frequency"
    }
    set c2 [expr {($low_real - $high_real) / ($high ** 2 - $low ** 2)}]
    set c0 [expr {$low_real + $c2 * $low ** 2}]
    set c1 [expr {$low_imaginary / $low}]
    set discriminant [expr {$c1 ** 2 - 4 * $c0 * $c2}]
    if {$c1 == 0 || $discriminant < 0} {
        error "held: the gain points give no real pole"
    }
    set q [expr {-0.5 * ($c1 + ($c1 < 0 ? -1 : 1) * sqrt($discriminant))}]
    set pole [expr {$c0 / $q}]
    if {$pole >= 0} {
        error "held: the coupler's pole lies at [format %.4g $pole] rad/s, not in the left half-plane"
    }
    return [expr {-1.0 / $pole}]
}

# DECK
# The bench with the Gm cell's and the reference mirror's netlists included after the OTA's.
proc held::deck {title header netlist bench params} {
    variable root
    variable netlists
    set deck [bench::deck $title $header $netlist $bench $params held]
    set included ".include \"[file normalize $netlist]\"\n"
    set more $included
    foreach path $netlists {
        set path [file join $root $path]
        if {![file isfile $path]} {
            error "held: there is no netlist $path"
        }
        append more ".include \"$path\"\n"
    }
    return [string map [list $included $more] $deck]
}

# START OF THE OPERATING POINT
# The runner starts the deck from the schematic solution (bench::start), which starts from the bench's
# own nodesets of the Gm cell and the reference mirror and hand sizing's voltages of the OTA's nets, and
# the servo then reaches each VF2 by a DC sweep from that start. The held point is solved afresh from
# the servo's last solution.

# The control section's body in two parts, the servo and the held point after it, without the
# thread count that each run sets again.
proc held::parts {deck what} {
    set begin [string first "\n.control\n" $deck]
    set end [string last "\n.endc" $deck]
    if {$begin < 0 || $end < $begin} {
        error "$what: the bench has no control section"
    }
    set body [string range $deck [expr {$begin + 10}] $end]
    set marker [string first "\n* HELD POINT\n" $body]
    if {$marker < 0} {
        error "$what: the bench's control section has no held point after its servo"
    }
    set servo [regsub -line {^set num_threads=1$} [string range $body 0 $marker] ""]
    return [list $servo [string range $body [expr {$marker + 14}] end]]
}

# The runs of a held deck, the two of the start, the servo and the held point, in subfolders of
# folder. hand holds the OTA's nets with their voltages by hand sizing. It returns the held point's log
# with the servo's figures and the start's largest share of a window, start_window_pct, in front.
proc held::run {deck folder what netlist hand} {
    variable root
    variable schematic
    variable ota
    lassign [held::parts $deck $what] servo held
    lassign [bench::start $deck [file join $folder start] $what $netlist [file join $root $schematic] {*}$ota \
        $hand $ota::windows] voltages share

    file delete [file join $folder servo balance.ic]
    set log [ngspice::run [file join $folder servo] \
        [bench::control [bench::started $deck $voltages $what] "set num_threads=1\n$servo" $what] $what $bench::init]
    set values [bench::require [bench::values $log $what] {servo_converged servo_iterations vf2} $what]
    if {[dict get $values servo_converged] != 1} {
        error "$what: the servo on VF2 did not balance the followers in [format %.0f [dict get $values servo_iterations]] steps"
    }
    set voltages [bench::written [file join $folder servo balance.ic] $what]

    set body "set num_threads=1\nalter v_vf2 dc = [dict get $values vf2]\n$held"
    set log [ngspice::run [file join $folder held] [bench::control [bench::started $deck $voltages $what] $body $what] \
        $what $bench::init]
    dict set values start_window_pct [expr {100.0 * $share}]
    return "[join [lmap {name value} $values {string cat "$name = $value"}] \n]\n$log"
}

# FIGURES OF ONE RUN
# The printed values with the pole's tau, the PMOS sources' least VSD, the least VDS over VDSAT of the
# Gm cell's transistors and C1, in the figures' units.
proc held::figures {values rows c1} {
    set tau [held::pole_tau [list \
        [list [dict get $values h0_f] [dict get $values h0_re] [dict get $values h0_im]] \
        [list [dict get $values h1_f] [dict get $values h1_re] [dict get $values h1_im]]]]
    set highest [tcl::mathfunc::max [dict get $values drain1] [dict get $values drain2] [dict get $values drain101]]
    return [dict create tau_held_ns [expr {1e9 * $tau}] vtune [dict get $values vtune] \
        vs_error_mv [dict get $values vs_error_mv] m101_drain_error_mv [dict get $values m101_drain_error_mv] \
        source_vsd_mv [expr {1e3 * ([dict get $values vdd] - $highest)}] \
        margin_mv [expr {1e3 * [dict get [ota::least $rows] margin]}] idd_ua [dict get $values idd_ua] \
        balance_mv [dict get $values balance_mv] c1_ff [expr {1e15 * $c1}] \
        start_window_pct [dict get $values start_window_pct]]
}

# ONE RUN
proc held::measure {bench points_path sizes_path cell corner header netlist folder} {
    variable root
    variable printed
    set c1 [held::capacitance $header $sizes_path [file join $folder capacitance]]
    set params [held::parameters $sizes_path $points_path $corner $c1]
    set deck [held::deck "Held bench" $header $netlist $bench $params]
    set transistors [ota::transistors [file join $root build netlist $cell.spice] $cell]
    set deck [ota::margin_deck $deck xgm $transistors]
    set log [held::run $deck $folder held $netlist [ota::hand_nodes $sizes_path $points_path $corner]]
    set values [bench::require [bench::values $log held] $printed held]
    set rows [ota::margins $log $transistors]
    set lines [lmap row $rows {
        format "%-40s %9.4f %9.4f %9.4f" [dict get $row instance] [dict get $row vds] [dict get $row vdsat] [dict get $row margin]
    }]
    ngspice::write [file join $folder margins.txt] [join [concat [list "transistor vds vdsat margin"] $lines] \n]\n
    return [bench::lines [held::figures $values $rows $c1]]
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main held {tclsh characterise/held.tcl BENCH POINTS SIZES CELL} held::measure
}
