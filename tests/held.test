source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project characterise loops.tcl]

set bench [file join $project build bench held_bench.spice]
set schematic [file join $project build netlist ota.spice]
set points_file [file join $project build sizing points.tcl]
set sizes_file [file join $project sizing sizes.tcl]
set runs [file join $project build decks held]

# POLE OF THE COUPLER
# The gain of -K s tau/(1 + s tau), with a far pole at far Hz, at frequency, as {frequency real imaginary}.
proc gain_point {frequency tau gain far} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set x [expr {$omega * $tau}]
    set y [expr {$frequency / $far}]
    # -K j x / ((1 + j x)(1 + j y)) = -K j x (1 - j x)(1 - j y) / ((1 + x^2)(1 + y^2))
    set real [expr {-$gain * ($x * $x + $x * $y) / ((1 + $x * $x) * (1 + $y * $y))}]
    set imaginary [expr {-$gain * ($x - $x * $x * $y) / ((1 + $x * $x) * (1 + $y * $y))}]
    return [list $frequency $real $imaginary]
}

test held-1.1 {a first-order high-pass gives its tau} -body {
    set tau [held::pole_tau [list [gain_point 0.5e6 32e-9 1.0 1e30] [gain_point 1e6 32e-9 1.0 1e30]]]
    expr {abs($tau / 32e-9 - 1) < 1e-9}
} -result 1

# A far pole at 100 MHz puts 2.9 degrees on the gain at the 5 MHz pole, where the 45-degree point moves
# by about 10 %. The fit keeps tau within 0.5 %.
test held-1.2 {a far pole at 100 MHz and a gain under one leave tau within 0.5 %} -body {
    set tau [held::pole_tau [list [gain_point 0.5e6 32e-9 0.98 100e6] [gain_point 1e6 32e-9 0.98 100e6]]]
    expr {abs($tau / 32e-9 - 1) < 0.005}
} -result 1

test held-1.3 {the points in either order give one tau} -body {
    set low [gain_point 0.5e6 30e-9 0.98 100e6]
    set high [gain_point 1e6 30e-9 0.98 100e6]
    expr {[held::pole_tau [list $low $high]] == [held::pole_tau [list $high $low]]}
} -result 1

test held-1.4 {one point is not enough} -body {
    held::pole_tau [list [gain_point 1e6 32e-9 1.0 1e30]]
} -returnCodes error -result {held: the pole needs the gain at two frequencies, not 1}

test held-1.5 {a garbled value fails} -body {
    held::pole_tau [list {0.5e6 -0.01 x} [gain_point 1e6 32e-9 1.0 1e30]]
} -returnCodes error -result {held: the gain point '0.5e6 -0.01 x' holds 'x', not a number}

test held-1.6 {a gain of zero fails} -body {
    held::pole_tau [list {0.5e6 0 0} [gain_point 1e6 32e-9 1.0 1e30]]
} -returnCodes error -result {held: the gain at 5e+05 Hz is zero}

test held-1.7 {a pole in the right half-plane fails} -body {
    held::pole_tau [list [gain_point 0.5e6 -32e-9 1.0 1e30] [gain_point 1e6 -32e-9 1.0 1e30]]
} -returnCodes error -match glob -result {held: the coupler's pole lies at * rad/s, not in the left half-plane}

test held-1.8 {two points at one frequency fail} -body {
    held::pole_tau [list [gain_point 1e6 32e-9 1.0 1e30] [gain_point 1e6 32e-9 1.0 1e30]]
} -returnCodes error -result {held: the two gain points share one frequency}

# FIGURES
# The PMOS sources' least VSD is taken at the highest of the three drains.
proc printed {drain1 drain101} {
    return [dict create vtune 1.29 vdd 1.8 drain1 $drain1 drain2 1.26 drain101 $drain101 vs_error_mv 0.2 \
        m101_drain_error_mv -3 idd_ua 135 balance_mv 48 h0_f 0.5e6 h0_re -0.0103 h0_im -0.1004 \
        h1_f 1e6 h1_re -0.0400 h1_im -0.1951]
}
set margin_rows {{instance xm1 margin 0.2} {instance xm7 margin 0.1}}

test held-2.1 {the source VSD is taken at the highest drain, M1's first} -body {
    format %.1f [dict get [held::figures [printed 1.31 1.29] $margin_rows 6e-13] source_vsd_mv]
} -result 490.0

test held-2.2 {the source VSD is taken at the highest drain, M101's first} -body {
    format %.1f [dict get [held::figures [printed 1.29 1.31] $margin_rows 6e-13] source_vsd_mv]
} -result 490.0

test held-2.3 {a run without the servo's balance fails} -body {
    set text "servo_converged = 0\nservo_iterations = 12\n"
    bench::require [bench::values $text held] {servo_converged vtune} held
} -returnCodes error -result {held: the bench printed no vtune}

# THE HELD BENCH AGAINST HAND FIGURES
# At tt the servo's balance equals 2*N*I_R/(f_clock*C1) with I_R = IREF and C1 of the drawn units, the
# M1 side above the M2 side; tau comes within 5 % of hand sizing's, which leaves out the OTA's
# bandwidth and the switch and wiring capacitance.
test held-3.1 {at tt the balance matches the hand value within 1 % and tau hand sizing's within 5 %} -body {
    set header [corner_header [file join $runs header_tt.spice] tt]
    set values [bench::values [held::measure $bench $points_file $sizes_file gm_cell tt $header $schematic \
        [file join $runs typical]] held]
    set sizes [sizes::read $sizes_file]
    set plan [sizes::read [file join $project sizing plan.tcl]]
    set c1 [expr {1e-15 * [dict get $values c1_ff]}]
    set hand [expr {1e3 * 2 * [dict get $plan target n] * [dict get $sizes bias ir] / (6.25e6 * $c1)}]
    set tau [expr {1e9 * [dict get [sizes::read $points_file] tt tau]}]
    puts [format "held-3.1: balance %.3f mV against %.3f mV by hand, tau %.2f ns against %.2f ns by hand, C1 %.1f fF" \
        [dict get $values balance_mv] $hand [dict get $values tau_held_ns] $tau [dict get $values c1_ff]]
    list [expr {abs([dict get $values balance_mv] / $hand - 1) < 0.01}] \
        [expr {abs([dict get $values tau_held_ns] / $tau - 1) < 0.05}]
} -result {1 1}

# BROKEN LOOPS
test held-4.1 {the loops' input devices move onto their probes, and the probes join the cell} -body {
    set channel [open [file join $cases loops_cell.spice] r]
    set text [read $channel]
    close $channel
    set broken [loops::broken $text gm_cell]
    list [llength [regexp -all -inline -line {^XMVA\[[01]\] TUNEA VCM_PROBE } $broken]] \
        [llength [regexp -all -inline -line {^XMCA\[0\] CMFBA VS_PROBE } $broken]] \
        [regexp -line {^XMCAB CMFBA VS TAILC} $broken] [regexp -line {^XMCB\[0\] CMFBB MID } $broken] \
        [regexp -line {^V_PROBE_VTUNE VCM_PROBE VCM dc 0 ac 0$} $broken] \
        [regexp -line {^I_PROBE_GM_CMFB 0 VS dc 0 ac 0$} $broken]
} -result {2 1 1 1 1 1}

test held-4.2 {an input device whose gate is not on its net fails} -body {
    loops::broken ".subckt gm_cell VS\nXMVA TUNEA FOLLOWER1 TAILV TAILV model\nXMCA CMFBA VS TAILC TAILC model\n.ends" gm_cell
} -returnCodes error -result {loops: XMVA has its gate on FOLLOWER1, not on VCM}

test held-4.3 {a cell without one loop's devices fails} -body {
    loops::broken ".subckt gm_cell VS\nXMVA TUNEA VCM TAILV TAILV model\n.ends" gm_cell
} -returnCodes error -result {loops: subcircuit gm_cell has no XMCA to break the gm_cmfb loop at}

# UNITS OF THE DRAWN GM CELL
# The schematic's bus widths against the sizes source.
test held-5.1 {the Gm cell's unit counts equal the sizes source's} -body {
    set channel [open [file join $project build netlist gm_cell.spice] r]
    set text [read $channel]
    close $channel
    set sizes [sizes::read $sizes_file]
    set found {}
    foreach {device group key} {XMS1 source units XMS2 source units XMS101 source m101_units XMB gm bias_units
        XMFS1 gm follower_sink_units XCCMFB gm compensation_units XCTUNE gm compensation_units XMCA gm cmfb_units
        XM1 triode units XMF1 follower units} {
        set count [llength [regexp -all -inline -line "^$device\\\[\[0-9\]+\\\] " $text]]
        lappend found [expr {$count == [dict get $sizes $group $key]}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

cleanupTests
